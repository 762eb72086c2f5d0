#!/usr/bin/env bash
# Loop bench on a copy with the VCO tail cut: passes only when the bench fails
set -u
corner=${1:-typ}
root=$(pwd)
copy=build/dead_vco
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"
patch -s -d "$copy" -p1 < tests/faults/dead_vco.patch || { echo "dead VCO: patch did not apply"; exit 1; }

cd "$copy"
# The copy holds no extraction, so the bench simulates its schematic, where the cut is.
signoff sim signoff/kuslo.toml loop --corner "$corner" --schematic > "$root/build/dead_vco.log" 2>&1
cd "$root"

if grep -q "lock_error_ps=" build/dead_vco.log; then
    echo "dead VCO: the loop bench printed a lock error; it must fail"
    exit 1
fi
if ! grep -q "command of bench loop exited with" build/dead_vco.log; then
    echo "dead VCO: the loop bench did not report a failed command; see build/dead_vco.log"
    exit 1
fi
echo "dead VCO: the loop bench failed, as it must"
grep -o "exited with [0-9]*: [^;]*" build/dead_vco.log | head -n 1
