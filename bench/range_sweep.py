"""Detector offset, duty and skew with mismatch at each corner of a range sweep, as build/range-sweep/table.md."""

import csv
import re
import sys
from pathlib import Path

SAMPLES = 10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BEYOND = re.compile(r"the zero lies (above|below) the bank")


class SweepError(Exception):
    pass


def read_values(path, corner):
    """Nominal figures and the samples' duty and skew of one corner from signoff's values.csv."""
    if not path.is_file():
        raise SweepError(f"{corner}: {path} is missing")
    nominal, duty, skew = {}, [], []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{corner}: {path} has no row, where and value columns")
        for line in reader:
            where = (line["where"] or "").strip()
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{corner}: {path} holds {line['value']!r} for {line['row']}, which is not a number")
            if where == corner:
                nominal[line["row"]] = value
            elif re.fullmatch(rf"{re.escape(corner)} sample \d+", where):
                if line["row"] == "duty":
                    duty.append(value)
                elif line["row"] == "skew_mismatch":
                    skew.append(value)
            else:
                raise SweepError(f"{corner}: {path} holds a figure for {where!r}, another corner")
    return nominal, duty, skew


def read_zero(path, corner):
    """Zero-phase code from the nominal run's log, or None when the log says that the zero lies beyond the bank."""
    if not path.is_file():
        raise SweepError(f"{corner}: {path} is missing")
    text = path.read_text(errors="replace")
    found = re.findall(rf"^zero_phase_code = ({NUMBER})\s*$", text, re.M)
    if len(found) == 1:
        return float(found[0])
    if not found and BEYOND.search(text):
        return None
    raise SweepError(f"{corner}: {path} gives {len(found)} zero-phase codes and does not place the zero beyond the bank")


def corner_row(folder, corner, samples=SAMPLES):
    if samples < 1:
        raise ValueError("a range sweep runs at least one mismatch sample a corner")
    spec = folder / corner / "spec"
    nominal, duty, skew = read_values(spec / "values.csv", corner)
    zero = read_zero(spec / "taps" / corner / "run.log", corner)
    if "line_trim_code" not in nominal:
        raise SweepError(f"{corner}: no trim code in {spec / 'values.csv'}")
    offset = nominal.get("detector_offset")
    if (offset is None) != (zero is None):
        raise SweepError(f"{corner}: the detector offset and the zero-phase code must be given together")
    if zero is not None and abs(abs(nominal["line_trim_code"] - zero) - offset) > 1e-3:
        raise SweepError(f"{corner}: offset {offset} is not the distance of code {nominal['line_trim_code']} from {zero}")
    if len(duty) != samples or len(skew) != samples:
        raise SweepError(f"{corner}: {len(duty)} duty and {len(skew)} skew samples, expected {samples} of each")
    return {"corner": corner, "trim": nominal["line_trim_code"], "zero": zero, "offset": offset,
            "duty": (min(duty), max(duty)), "skew": max(skew)}


def table(rows):
    lines = ["| Corner | Trim code | Zero-phase code | Detector offset (codes) | Duty (%) | Skew (ps) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        if "failure" in row:
            lines.append(f"| {row['corner']} | failed: {row['failure']} | | | | |")
            continue
        zero = "beyond the bank" if row["zero"] is None else f"{row['zero']:.2f}"
        offset = "none" if row["offset"] is None else f"{row['offset']:.2f}"
        lines.append(f"| {row['corner']} | {row['trim']:.0f} | {zero} | {offset} | "
                     f"{row['duty'][0]:.2f} to {row['duty'][1]:.2f} | {row['skew']:.2f} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 2:
        print("usage: range_sweep.py FOLDER CORNER...", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    rows, failed = [], 0
    for corner in arguments[1:]:
        try:
            rows.append(corner_row(folder, corner))
        except SweepError as error:
            print(f"range_sweep: {error}", file=sys.stderr)
            rows.append({"corner": corner, "failure": str(error).removeprefix(f"{corner}: ").replace("|", "/")})
            failed += 1
    text = table(rows)
    (folder / "table.md").write_text(text)
    print(text, end="")
    if failed:
        print(f"range_sweep: {failed} of {len(rows)} corners have no complete figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
