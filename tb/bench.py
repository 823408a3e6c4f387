#!/usr/bin/env python3
import sys

sys.dont_write_bytecode = True

import json  # noqa: E402
import os  # noqa: E402
from pathlib import Path  # noqa: E402

from harness import BenchError, build, reset_test, run  # noqa: E402

sys.path.append(str(Path(__file__).resolve().parents[1] / "model"))
from spice import cpu_minutes  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("usage: tb/bench.py FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    results = folder / "logic_results.jsonl"
    folder.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)

    try:
        runner = build(folder / "cocotb")
        cases = run(runner, folder / "cocotb", "test_logic", {"LOGIC_RESULTS": str(results)})
        unknown = reset_test(folder / "reset")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            print(f"# {entry['case']}: ready {entry['lock_time_us']:.2f} us after the release of reset")
    failures = sum(not passed for passed in cases.values()) + (unknown != 0)
    print(f"failures = {failures}")
    print(f"checks = {len(cases) + 1}")
    print(f"unknown_outputs = {unknown}")
    for name, passed in cases.items():
        print(f"case_{name} = {int(passed)}")
    print(f"cpu_minutes = {cpu_minutes():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
