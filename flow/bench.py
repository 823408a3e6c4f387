#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "model"))
from spice import cpu_minutes  # noqa: E402

STAGE = Path("sky130hd") / "ostinato_logic" / "base"
CORNERS = ("slow", "fast")
# the Liberty views that config.mk gives each corner, which the slacks are timed with
CORNER_LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80"
TYPICAL_LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{TYPICAL}.lib"

# OpenSTA gives about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READ_LIBERTY = re.compile(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$")
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


class FlowError(Exception):
    pass


def logs(folder):
    return Path(folder) / "logs" / STAGE


def reports(folder):
    return Path(folder) / "reports" / STAGE


def results(folder):
    return Path(folder) / "results" / STAGE


def read_text(path):
    try:
        return path.read_text()
    except OSError:
        raise FlowError(f"{path} is missing") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise FlowError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}, which is not a number")
    return value


def corner_views(folder):
    # the final report's session reads one Liberty for each corner, and those are the ones the slacks come from
    path = logs(folder) / "6_report.log"
    read = {}
    for line in read_text(path).splitlines():
        match = READ_LIBERTY.match(line.strip())
        if match:
            read.setdefault(match.group(1), []).append(Path(match.group(2)).name)
    if set(read) != set(CORNERS):
        raise FlowError(f"{path} reads Liberty for the corners {sorted(read)}, not {sorted(CORNERS)}")
    for corner in CORNERS:
        if read[corner] != [CORNER_LIBERTY[corner]]:
            raise FlowError(f"{path} times the {corner} corner with {', '.join(read[corner])}, "
                            f"not {CORNER_LIBERTY[corner]}")


def slacks(folder):
    path = logs(folder) / "6_report.json"
    metrics = read_metrics(path)
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            value = metric(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
            if abs(value) > LARGEST_SLACK_NS:
                raise FlowError(f"{path} gives {check} slack {value} ns at {corner}, so no path is constrained")
            figures[f"{check}_slack_{corner}_ns"] = float(value)

        # the stock worst of all corners must be one of the two
        worst = metric(metrics, f"finish__timing__{check}__ws", path)
        lowest = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(worst - lowest) > 1e-4:
            raise FlowError(f"{path} gives worst {check} slack {worst} ns, which is neither corner's")
    return figures


def violations(folder):
    path = logs(folder) / "5_2_route.json"
    value = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path} gives {value} detailed-route violations, which is not a count")
    return int(value)


def power_mw(folder):
    path = reports(folder) / "6_power_tt.rpt"
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["liberty", TYPICAL]:
        raise FlowError(f"{path} does not start with the {TYPICAL} Liberty")

    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError(f"{path} has {len(totals)} Total lines, not one")
    match = TOTAL.match(totals[0])
    if not match:
        raise FlowError(f"{path} has an unreadable Total line: {totals[0].strip()}")
    internal, switching, leakage, total = (float(value) for value in match.groups())

    # the report rounds each column to three figures
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"{path} gives a total of {total} W that its columns do not add up to")
    return total * 1e3


def figures(folder):
    corner_views(folder)
    found = slacks(folder)
    ordered = {f"{check}_slack_{corner}_ns": found[f"{check}_slack_{corner}_ns"]
               for corner in CORNERS for check in ("setup", "hold")}
    ordered["violations"] = violations(folder)
    ordered["power_mw"] = power_mw(folder)
    return ordered


def run(command, log, what, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        raise FlowError(f"{what} exited with status {result.returncode}, see {log}")


def analyse_power(folder):
    finished = results(folder)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (finished / name).is_file():
            raise FlowError(f"{finished / name} is missing")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set, so the typical Liberty can't be found")
    liberty = Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY
    if not liberty.is_file():
        raise FlowError(f"{liberty} is missing")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on the path")

    report = reports(folder) / "6_power_tt.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, POWER_LIBERTY=str(liberty), POWER_RESULTS=str(finished),
                       POWER_REPORT=str(report))
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "power.tcl")]
    run(command, Path(folder) / "power_tt.log", "the power analysis", environment)


def main(arguments):
    try:
        if len(arguments) > 1:
            raise FlowError("usage: bench.py [finished flow folder]")
        if arguments:
            folder = Path(arguments[0]).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            run([str(ROOT / "flow" / "run.sh"), str(folder)], folder / "flow.log", "the flow")
        else:
            raise FlowError("SIGNOFF_DIR is not set and no finished flow folder is given")
        analyse_power(folder)
        found = figures(folder)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
