#!/usr/bin/env python3
import sys

sys.dont_write_bytecode = True

import argparse  # noqa: E402
import json  # noqa: E402
from pathlib import Path  # noqa: E402

from harness import BenchError, build, run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="time from the release of reset to ready around the plant")
    parser.add_argument("figures", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    figures = arguments.figures.resolve()
    if not figures.is_file():
        print(f"lock time: no figures file {figures}", file=sys.stderr)
        return 1
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "lock_time.jsonl"
    results.unlink(missing_ok=True)

    try:
        runner = build(folder / "cocotb")
        cases = run(runner, folder / "cocotb", "test_lock_time",
                    {"LOGIC_FIGURES": str(figures), "LOGIC_RESULTS": str(results)})
    except BenchError as error:
        print(f"lock time: {error}", file=sys.stderr)
        return 1

    times = [json.loads(line)["lock_time_us"] for line in results.read_text().splitlines()] if results.exists() else []
    if not times:
        print("lock time: ready was not reached", file=sys.stderr)
        return 1
    print(f"lock_time_us = {times[0]:.3f}")
    if not all(cases.values()):
        print("lock time: the cold start reached ready but failed a later check, see "
              f"{folder / 'cocotb' / 'test_lock_time.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
