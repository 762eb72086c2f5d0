#!/usr/bin/env python3
"""Writes tests/cases/loop_response_typ.json from the model_inputs.json of a loop bench run."""

import json
import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "loop_response_typ.json"


def main():
    if len(sys.argv) != 3:
        print("usage: make_loop_response.py RUN_FOLDER 'the run, in words'", file=sys.stderr)
        return 2
    source = Path(sys.argv[1]) / "model_inputs.json"
    inputs = json.loads(source.read_text())
    case = {"generated": f"by tests/cases/make_loop_response.py from {sys.argv[2]}", **inputs}
    OUTPUT.write_text(json.dumps(case, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
