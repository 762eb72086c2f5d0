#!/usr/bin/env python3
"""CPU seconds of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def cpu_of(run):
    """CPU seconds of one bench run folder, or None when the run did not report them."""
    command = run / "command.log"
    deck = run / "run.log"
    if command.is_file():
        found = COMMAND_CPU.findall(command.read_text(errors="replace"))
    elif deck.is_file():
        found = DECK_CPU.findall(deck.read_text(errors="replace"))
    else:
        return None
    return sum(float(value) for value in found) if found else None


def main():
    root = Path(sys.argv[1]) / "spec"
    if not root.is_dir():
        print(f"bench_cpu: no bench runs under {root}", file=sys.stderr)
        return 1
    missing = 0
    print(f"{'bench':<12} {'corner':<10} {'cpu_s':>8}")
    for run in sorted(path for path in root.glob("*/*") if path.is_dir()):
        cpu = cpu_of(run)
        if cpu is None:
            missing += 1
            print(f"{run.parent.name:<12} {run.name:<10} {'not reported':>8}")
        else:
            print(f"{run.parent.name:<12} {run.name:<10} {cpu:8.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
