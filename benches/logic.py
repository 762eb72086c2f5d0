#!/usr/bin/env python3
"""Logic bench: the control RTL closed around the real-number models in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import children_cpu_seconds, logic  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = logic.bench_tables(folder)
    vvp = logic.compile_bench(folder)
    text = logic.simulate(vvp, plusargs, folder)
    (folder / "logic_tb.log").write_text(text)
    result = logic.parse_bench(text)

    for scenario in result["results"]:
        outcome = "pass" if scenario["failures"] == 0 else f"FAIL, {scenario['failures']} failed checks"
        print(f"scenario {scenario['number']}, {scenario['name']}: {outcome}")
    if result["outside"]:
        print(f"{result['outside']} model assertions failed outside any scenario")
    print(f"failures = {result['failures']}")
    print(f"scenarios = {result['scenarios']}")
    figures = result["figures"]
    print(f"kept_excess_mhz = {figures['kept_excess_mhz']:.3f}")
    if figures["lock_time_max_us"] > 0:
        print(f"lock_time_max_us = {figures['lock_time_max_us']:.3f}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")

    # a sweep without a single lock has no lock time to give
    if not figures["lock_time_max_us"] > 0:
        raise logic.LogicError("no cold start of the sweep locked")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
