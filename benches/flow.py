#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD flow on sky130hd, and its figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import children_cpu_seconds, flow  # noqa: E402


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = flow.ROOT / "build" / "flow" / "bench"
    work.mkdir(parents=True, exist_ok=True)
    flow.run_flow(work, work / "run.log")

    for name, value in flow.figures(work).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except flow.FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
