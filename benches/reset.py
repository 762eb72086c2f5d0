#!/usr/bin/env python3
"""Reset test of the control logic in Icarus, counting output bits that are X or Z during and after reset."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
TOP = "reset_tb"

# the testbench checks 16 reset cycles and 1600 after release, plus one check right after assertion
SAMPLES = 1617
BITS = 72


class ResetTestError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} is not on the PATH")
    return path


def compile_and_run(rtl, testbench, folder):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {rtl}")
    if not Path(testbench).is_file():
        raise ResetTestError(f"{testbench} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), str(testbench), *map(str, sources)],
        capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"vvp exited with {run.returncode}:\n{run.stderr.strip()}")
    return run.stdout


def unknown_outputs(log):
    """Number of unknown output bits from the testbench's log, which must show a finished run."""
    values = {}
    for name in ("samples", "bits", "unknown_bits"):
        found = re.findall(rf"^reset_tb: {name} (\d+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"the testbench printed {len(found)} '{name}' lines, not one")
        values[name] = int(found[0])
    if not re.search(r"^reset_tb: finished\s*$", log, re.MULTILINE):
        raise ResetTestError("the testbench did not finish")
    if values["samples"] != SAMPLES or values["bits"] != BITS:
        raise ResetTestError(f"the testbench checked {values['bits']} bits {values['samples']} times, "
                             f"not {BITS} bits {SAMPLES} times")
    named = re.findall(r"^reset_tb: unknown (.+)$", log, re.MULTILINE)
    if len(named) != values["unknown_bits"]:
        raise ResetTestError(f"{len(named)} unknown bits named, {values['unknown_bits']} counted")
    return values["unknown_bits"], named


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--testbench", default=str(TESTBENCH))
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/reset)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/reset").resolve()

    try:
        log = compile_and_run(args.rtl, args.testbench, folder)
        count, named = unknown_outputs(log)
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    for name in named:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {count}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
