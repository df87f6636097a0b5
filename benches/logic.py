#!/usr/bin/env python3
"""Logic bench in Icarus"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rgauge import logic  # noqa: E402


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic-bench"))
    try:
        log = logic.run_testbench(work)
        unknowns = logic.reset_unknowns(log)
    except (logic.TestbenchError, ValueError) as error:
        sys.exit(f"logic: {error}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
