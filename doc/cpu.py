"""CPU minutes of every bench in a sign-off run, by corner: python3 doc/cpu.py build/signoff/ostinato

A command bench prints its own cpu_minutes. A deck bench ends with ngspice's `rusage time`, whose last
"Total analysis time" line in the run's log is the deck's analysis CPU, parsing and output left out. Samples are
summed under their corner. The planted faults' runs are listed apart.
"""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "cold"]
COMMAND_MINUTES = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.M)
DECK_SECONDS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)


class CpuError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CpuError(f"{where}: '{text}' is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise CpuError(f"{where}: {text} is not a CPU time")
    return value


def run_minutes(folder):
    """CPU minutes of one run folder of a bench, from its command log or its deck's log."""
    command = folder / "command.log"
    if command.exists():
        found = COMMAND_MINUTES.findall(command.read_text(errors="replace"))
        if not found:
            raise CpuError(f"{command}: no cpu_minutes line")
        return number(found[-1], command)
    deck = folder / "run.log"
    if deck.exists():
        found = DECK_SECONDS.findall(deck.read_text(errors="replace"))
        if not found:
            raise CpuError(f"{deck}: no 'Total analysis time' line")
        return number(found[-1], deck) / 60
    raise CpuError(f"{folder}: neither command.log nor run.log")


def corner_of(name):
    corner = name.split("_sample_")[0]
    if corner not in CORNERS:
        raise CpuError(f"run folder '{name}' is not at a known corner")
    return corner


def bench_table(spec):
    """{bench: {corner: minutes}} of a spec folder, each corner's samples added to it."""
    if not spec.is_dir():
        raise CpuError(f"{spec} is not a folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        row = table.setdefault(bench.name, {})
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            row[corner] = row.get(corner, 0.0) + run_minutes(run)
    if not table:
        raise CpuError(f"{spec} holds no bench folder")
    return table


def markdown(table, title):
    lines = [f"| {title} | " + " | ".join(CORNERS) + " | all |", "|---" * (len(CORNERS) + 2) + "|"]
    total = 0.0
    for bench, row in table.items():
        cells = [f"{row[corner]:.2f}" if corner in row else "" for corner in CORNERS]
        total += sum(row.values())
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(row.values()):.2f} |")
    lines.append("| all | " + " | ".join("" for _ in CORNERS) + f" | {total:.2f} |")
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    run = Path(argv[1])
    try:
        text, total = markdown(bench_table(run / "spec"), "bench")
        print(text)
        faults = run / "faults"
        if faults.is_dir():
            for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
                text, minutes = markdown(bench_table(fault / "run" / "spec"), f"fault {fault.name}")
                print()
                print(text)
                total += minutes
        print(f"\nbenches and faults: {total:.2f} CPU-minutes")
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
