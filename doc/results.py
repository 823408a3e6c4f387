"""Writes doc/results.rst, the datasheet's table of results, from a sign-off run or from the folders of several
bench runs: python3 doc/results.py build/signoff/ostinato [FOLDER ...]

The table holds every row of the locked limits and of the project's configuration, with its figure at each corner as
the run printed it. It also prints the same table in Markdown for the README.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow", "fast", "cold"]

# where each bench's figures come from
SOURCES = {
    "ring": "ring bench, transistors",
    "divider": "divider bench, transistors",
    "taps": "taps bench, transistors, extracted tap array",
    "gate": "gate bench, transistors",
    "detector": "detector bench, transistors",
    "model": "model bench, model from block runs",
    "loop": "loop bench, lock run on transistors, extracted tap array",
    "logic": "logic bench, RTL in Icarus",
    "flow": "flow, routed logic",
    "supply": "supply bench, transistors",
    "pump": "pump bench, transistors",
}
ROW_SOURCES = {"settling": "loop bench, settling run (behavioural ring and divider)",
               "model_agreement": "loop bench, settling run against the model",
               "lock_time": "model bench, logic harness on the model's plant",
               "ring_noise_check": "model bench, seeded ring transient and threshold runs against the estimate",
               "jitter": "model bench, estimate from simulated device noise",
               "jitter_every_corner": "model bench, estimate from simulated device noise",
               "power_line_off": "loop bench, line-off operating point with the lock run's vdd pin, extracted tap array",
               "array_line_off": "loop bench, line-off operating point, extracted tap array",
               "taps_line_off": "loop bench, line-off operating point, extracted tap array",
               "skew": "loop bench, lock run on transistors, extracted tap array, worse of rising and falling edges",
               "skew_stretch": "loop bench, lock run on transistors, extracted tap array, worse of rising and falling "
                               "edges",
               "skew_mismatch": "taps bench, transistors, extracted tap array, worse of rising and falling edges",
               "duty": "taps bench, transistors, extracted tap array, read before the receivers' bias has settled, so "
                       "high by 0.6 to 1.1 points at tt and 1.0 to 1.3 at fast (make taps-settled)"}


def rows():
    found = []
    for path in (ROOT / "signoff/ostinato.limits.toml", ROOT / "signoff/ostinato.toml"):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "no limit"


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing, so the table cannot be written")
    table = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split("_")[0].split(" ")[0]
            try:
                table.setdefault((entry["row"], corner), []).append(float(entry["value"]))
            except ValueError:
                raise SystemExit(f"{path}: row {entry['row']} at {entry['where']} has no number: {entry['value']!r}")
    return table


def logged(runs, figure, corner):
    """A command bench's figure at one corner from its command log, for a row that the values file leaves out."""
    bench, name = figure.split(".", 1)
    found = []
    for run in runs:
        log = Path(run) / "spec" / bench / corner / "command.log"
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                parts = [part.strip() for part in line.split("=")]
                if len(parts) == 2 and parts[0] == name:
                    try:
                        found.append(float(parts[1]))
                    except ValueError:
                        raise SystemExit(f"{log}: {name} has no number: {parts[1]!r}")
    return found


def cell(numbers):
    if not numbers:
        return "not built"
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def status(row, numbers):
    """met, missed or not built, from the figures at the corners that the row judges"""
    if not numbers:
        return "not built"
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "reported"
    inside = all((low is None or number >= low) and (high is None or number <= high) for number in numbers)
    return ("met" if inside else "missed") + (", stretch" if row.get("stretch") else "")


def table(runs):
    figures = {}
    for run in runs:
        for key, numbers in values(run).items():
            figures.setdefault(key, []).extend(numbers)
    lines = []
    for row in rows():
        bench = row["figure"].split(".")[0]
        source = ROW_SOURCES.get(row["name"], SOURCES.get(bench, bench))
        corners = row.get("corners", CORNERS)
        from_logs = []
        for corner in corners:
            if corner in CORNERS and not figures.get((row["name"], corner)):
                found = logged(runs, row["figure"], corner)
                if found:
                    figures[(row["name"], corner)] = found
                    from_logs.append(corner)
        if from_logs:
            source = f"{source} (command logs at {', '.join(from_logs)})"
        cells = [cell(figures.get((row["name"], corner), [])) if corner in corners else "" for corner in CORNERS]
        samples = f", {row['samples']} samples" if row.get("samples") else ""
        judged = [number for corner in corners for number in figures.get((row["name"], corner), [])]
        verdict = status(row, judged)
        missing = [corner for corner in corners if corner in CORNERS and not figures.get((row["name"], corner))]
        if judged and missing:
            cells = [cell if cell != "not built" else "no figure" for cell in cells]
            verdict = f"not met, no figure at {', '.join(missing)}" + (", stretch" if row.get("stretch") else "")
        lines.append((f"{row['name']} ({row.get('unit', '')}, {limit(row)}{samples})", *cells, verdict, source))
    return lines


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Row (unit, limit)"]
    out += [f"     - {corner}" for corner in CORNERS] + ["     - Status", "     - Bench and run"]
    for name, *cells, source in lines:
        out.append(f"   * - ``{name.split(' ')[0]}`` {name[len(name.split(' ')[0]) + 1:]}")
        out += [f"     - {text}" for text in cells] + [f"     - {source}"]
    return "\n".join(out) + "\n"


def markdown(lines):
    out = ["| Row (unit, limit) | " + " | ".join(CORNERS) + " | Status | Bench and run |",
           "|---" * (len(CORNERS) + 3) + "|"]
    out += [f"| `{name.split(' ')[0]}` {name[len(name.split(' ')[0]) + 1:]} | " + " | ".join(cells) + f" | {source} |"
            for name, *cells, source in lines]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 doc/results.py RUN_FOLDER [RUN_FOLDER ...]")
    found = table(sys.argv[1:])
    (ROOT / "doc" / "results.rst").write_text(
        ".. generated by doc/results.py from the sign-off run named in the datasheet, not edited by hand\n\n"
        + rst(found))
    print(markdown(found), end="")
