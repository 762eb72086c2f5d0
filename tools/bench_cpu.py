#!/usr/bin/env python3
"""Start, wall and CPU seconds of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
LOGS = ("command.log", "run.log")


def cpu_of(run):
    """CPU seconds of one bench run folder, or None when the run did not report them.

    A command bench prints its own and its simulators' CPU as its last cpu_s,
    and a deck's every analysis prints its time, which add up.
    """
    command = run / "command.log"
    deck = run / "run.log"
    if command.is_file():
        found = COMMAND_CPU.findall(command.read_text(errors="replace"))
        return float(found[-1]) if found else None
    if deck.is_file():
        found = DECK_CPU.findall(deck.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    return None


def span_of(run):
    """First and last modification time of the files that signoff and the bench wrote in the run's own folder."""
    times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
    return min(times), max(times)


def bench_runs(root):
    """Every bench run folder under root (spec/BENCH/CORNER), the rows' runs and any planted fault's reruns alike.

    A fault's own folder holds signoff's run.log of its rerun, and the flow bench's folder holds
    the flow's run.log; neither is a bench run, so only folders two below a spec folder count.
    """
    return sorted({path.parent for name in LOGS for path in root.rglob(name)
                   if len(path.parent.parts) >= 3 and path.parent.parts[-3] == "spec"})


def main():
    if len(sys.argv) != 2:
        print("usage: bench_cpu.py build/signoff/NAME", file=sys.stderr)
        return 2
    root = Path(sys.argv[1])
    runs = bench_runs(root) if root.is_dir() else []
    if not runs:
        print(f"bench_cpu: no bench runs under {root}", file=sys.stderr)
        return 1

    rows = []
    for run in runs:
        start, end = span_of(run)
        rows.append((start, end, run.relative_to(root), cpu_of(run)))
    rows.sort()
    origin = rows[0][0]
    missing = 0
    total = 0.0
    print(f"{'start_s':>8} {'wall_s':>8} {'cpu_s':>9}  run")
    for start, end, name, cpu in rows:
        if cpu is None:
            missing += 1
            shown = "not reported"
        else:
            total += cpu
            shown = f"{cpu:9.1f}"
        print(f"{start - origin:8.0f} {end - start:8.0f} {shown:>9}  {name}")
    last = max(end for _, end, _, _ in rows)
    print(f"bench CPU of {root.name}: {total:.0f} s in {len(rows)} runs, from the first start to the last end {last - origin:.0f} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
