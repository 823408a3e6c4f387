#!/usr/bin/env python3
import sys

sys.dont_write_bytecode = True

import argparse  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import figures  # noqa: E402
import plant  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TAPS_KEYS = ("trim_code", "zero_phase_code", "detector_offset_codes")

COMMENTS = {
    ("tank", "zero_code"): "trim code of zero tank phase at 800 MHz, from the taps bench",
    ("tank", "model_zero_code"): "the model bench's own zero code, not used by the plant",
    ("detector", "settled_code"): "code that the taps bench's search settled on",
    ("detector", "offset_codes"): "det_early is high below zero_code plus this offset",
}


class PlantFilesError(RuntimeError):
    pass


def taps_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PlantFilesError(f"{path}: no taps bench log")
    text = path.read_text(errors="replace")
    found = {}
    for key in TAPS_KEYS:
        values = re.findall(rf"(?m)^{key}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise PlantFilesError(f"{path}: {len(values)} lines of {key}, expected exactly one")
        try:
            found[key] = float(values[0])
        except ValueError:
            found[key] = math.nan
        if not math.isfinite(found[key]):
            raise PlantFilesError(f"{path}: {key} = {values[0]} is not a finite number")
    settled = found["trim_code"]
    if settled != int(settled) or not 0 <= settled <= 31:
        raise PlantFilesError(f"{path}: trim_code {settled} is not a trim code")
    # the log prints the offset without its sign
    if abs(abs(settled - found["zero_phase_code"]) - found["detector_offset_codes"]) > 1e-6:
        raise PlantFilesError(f"{path}: detector_offset_codes {found['detector_offset_codes']} is not the distance "
                              f"of trim_code {settled} from zero_phase_code {found['zero_phase_code']}")
    return found


def plant_sections(model_path, taps_path):
    sections = figures.read(model_path)
    taps = taps_figures(taps_path)
    settled = int(taps["trim_code"])
    zero = taps["zero_phase_code"]

    # The taps bench's search found the transistor detector early at the
    # settled code and late at the code above, so its threshold lies in that
    # step. The plant takes the middle of the step.
    sections["tank"] = {"zero_code": zero, "ring_up_s": sections["tank"]["ring_up_s"],
                        "model_zero_code": sections["tank"]["zero_code"]}
    sections["detector"] = {"settled_code": settled, "offset_codes": settled + 0.5 - zero}
    return sections


def bench_file(runs, bench, corner, name):
    # a bench's own run folder, or a sign-off run, holds BENCH/CORNER under spec/
    found = []
    for run in runs:
        for place in (Path(run) / "spec" / bench / corner / name, Path(run) / bench / corner / name):
            if place.is_file():
                found.append(place)
    if len(found) != 1:
        listed = ", ".join(str(place) for place in found) or "none"
        raise PlantFilesError(f"{len(found)} files {bench}/{corner}/{name} in {', '.join(map(str, runs))} "
                              f"({listed}), expected exactly one")
    return found[0]


def write_corner(runs, corner, commit, folder):
    runs = [runs] if isinstance(runs, (str, Path)) else list(runs)
    model_path = bench_file(runs, "model", corner, "figures.toml")
    taps_path = bench_file(runs, "taps", corner, "run.log")
    sections = plant_sections(model_path, taps_path)
    if sections["corner"] != corner:
        raise PlantFilesError(f"{model_path}: figures of corner {sections['corner']}, expected {corner}")
    title = (f"written by tb/plant_files.py from runs of commit {commit}: the model bench's "
             f"model/{corner}/figures.toml, with tank.zero_code and [detector] from the taps bench's nominal run "
             f"taps/{corner}/run.log")
    path = Path(folder) / f"plant_{corner}.toml"
    model_comments = dict(figures.COMMENTS)
    figures.COMMENTS.update(COMMENTS)
    try:
        figures.write(path, title, sections)
    finally:
        figures.COMMENTS.clear()
        figures.COMMENTS.update(model_comments)
    plant.load_figures(path)
    return path


def main():
    parser = argparse.ArgumentParser(description="the logic bench's plant files from runs of the model and taps "
                                                 "benches at tt, slow and fast (make plant-files)")
    parser.add_argument("runs", type=Path, nargs="+",
                        help="run folders that hold model/CORNER and taps/CORNER, or the same under spec/")
    parser.add_argument("--commit", required=True, help="commit that the runs simulated")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    arguments = parser.parse_args()
    try:
        for corner in CORNERS:
            print(write_corner(arguments.runs, corner, arguments.commit, arguments.out))
    except (PlantFilesError, figures.FiguresError, plant.FiguresError) as error:
        print(f"plant files: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
