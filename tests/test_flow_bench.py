import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "bench.py"

# loaded under its own name, because model/ and tb/ hold a bench module too
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

KNOWN = {
    "setup_slack_slow_ns": 11.8046,
    "hold_slack_slow_ns": 0.3172,
    "setup_slack_fast_ns": 14.2731,
    "hold_slack_fast_ns": 0.1095,
    "violations": 2,
    "power_mw": 0.213,
}


def flow_folder(tmp_path, final="flow_final.json"):
    folder = tmp_path / "flow"
    for source, target in ((final, bench.logs(folder) / "6_report.json"),
                           ("flow_report.log", bench.logs(folder) / "6_report.log"),
                           ("flow_route.json", bench.logs(folder) / "5_2_route.json"),
                           ("flow_power_tt.rpt", bench.reports(folder) / "6_power_tt.rpt")):
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target)
    return folder


def edit_metrics(path, change):
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


# known excerpts
def test_known_excerpt_gives_every_figure(tmp_path):
    found = bench.figures(flow_folder(tmp_path))
    assert list(found) == list(KNOWN)
    assert found == pytest.approx(KNOWN, abs=1e-12)
    assert isinstance(found["violations"], int)


# setup worse at fast and hold worse at slow, the reverse of the known excerpt
def test_corners_in_the_other_order(tmp_path):
    found = bench.figures(flow_folder(tmp_path, "flow_final_reversed.json"))
    assert found["setup_slack_slow_ns"] == 13.0057
    assert found["setup_slack_fast_ns"] == 9.6218
    assert found["hold_slack_slow_ns"] == 0.1406
    assert found["hold_slack_fast_ns"] == 0.2511


def test_printed_lines(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "analyse_power", lambda folder: None)
    monkeypatch.setattr(bench, "cpu_minutes", lambda: 1.25)
    assert bench.main([str(flow_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 11.8046",
        "hold_slack_slow_ns = 0.3172",
        "setup_slack_fast_ns = 14.2731",
        "hold_slack_fast_ns = 0.1095",
        "violations = 2",
        "power_mw = 0.2130",
        "cpu_minutes = 1.2500",
    ]


def test_cpu_minutes_counts_this_process():
    start = bench.cpu_minutes()
    total = 0
    for index in range(2_000_000):
        total += index % 7
    assert bench.cpu_minutes() > start


# missing files and sections
@pytest.mark.parametrize("name", ["6_report.json", "6_report.log", "5_2_route.json", "6_power_tt.rpt"])
def test_missing_file_fails(tmp_path, name):
    folder = flow_folder(tmp_path)
    for path in (bench.logs(folder) / name, bench.reports(folder) / name):
        path.unlink(missing_ok=True)
    with pytest.raises(bench.FlowError, match="missing"):
        bench.figures(folder)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws__corner:fast", "finish__timing__setup__ws__corner:slow",
                                 "finish__timing__setup__ws"])
def test_missing_slack_fails(tmp_path, key):
    folder = flow_folder(tmp_path)
    edit_metrics(bench.logs(folder) / "6_report.json", lambda metrics: metrics.pop(key))
    with pytest.raises(bench.FlowError, match="has no"):
        bench.figures(folder)


def test_missing_route_count_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit_metrics(bench.logs(folder) / "5_2_route.json", lambda metrics: metrics.pop("detailedroute__route__drc_errors"))
    with pytest.raises(bench.FlowError, match="has no"):
        bench.figures(folder)


def test_missing_power_total_fails(tmp_path):
    folder = flow_folder(tmp_path)
    path = bench.reports(folder) / "6_power_tt.rpt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("Total")))
    with pytest.raises(bench.FlowError, match="0 Total lines"):
        bench.figures(folder)


# the Liberty that each corner is timed with, from the final report's log
def edit_report_log(folder, change):
    path = bench.logs(folder) / "6_report.log"
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ss_100C_1v60", "ss_n40C_1v76"), "slow corner with sky130_fd_sc_hd__ss_n40C_1v76.lib"),
    (lambda text: text.replace("ff_n40C_1v95", "tt_025C_1v80"), "fast corner with sky130_fd_sc_hd__tt_025C_1v80.lib"),
    (lambda text: text.replace("-corner fast", "-corner slow"), "corners \\['slow'\\]"),
    (lambda text: "".join(line for line in text.splitlines(True) if "-corner slow" not in line),
     "corners \\['fast'\\]"),
    (lambda text: text + "read_liberty -corner typical /opt/pdk/sky130_fd_sc_hd__tt_025C_1v80.lib\n",
     "corners \\['fast', 'slow', 'typical'\\]"),
    (lambda text: text.replace("read_liberty -corner", "# read_liberty -corner"), "corners \\[\\]"),
])
def test_wrong_corner_liberty_fails(tmp_path, change, message):
    folder = flow_folder(tmp_path)
    edit_report_log(folder, change)
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(folder)


def test_two_views_at_one_corner_fail(tmp_path):
    folder = flow_folder(tmp_path)
    edit_report_log(folder, lambda text: text.replace(
        "read_liberty -corner fast",
        "read_liberty -corner slow /opt/pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib\nread_liberty -corner fast"))
    with pytest.raises(bench.FlowError, match="slow corner with sky130_fd_sc_hd__ss_100C_1v60.lib, "
                                              "sky130_fd_sc_hd__ss_n40C_1v60.lib"):
        bench.figures(folder)


# garbled numbers
def test_garbled_slack_fails(tmp_path):
    folder = flow_folder(tmp_path)
    path = bench.logs(folder) / "6_report.json"
    path.write_text(path.read_text().replace("0.3172", "0.31.72"))
    with pytest.raises(bench.FlowError, match="not valid JSON"):
        bench.figures(folder)


@pytest.mark.parametrize("report, key, value, message", [
    ("6_report.json", "finish__timing__setup__ws__corner:fast", "14.27x", "not a number"),
    ("6_report.json", "finish__timing__hold__ws__corner:slow", 1e30, "no path is constrained"),
    ("6_report.json", "finish__timing__setup__ws", 12.5, "neither corner"),
    ("5_2_route.json", "detailedroute__route__drc_errors", 1.5, "not a count"),
])
def test_bad_metric_fails(tmp_path, report, key, value, message):
    folder = flow_folder(tmp_path)
    edit_metrics(bench.logs(folder) / report, lambda metrics: metrics.update({key: value}))
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(folder)


def test_garbled_power_fails(tmp_path):
    folder = flow_folder(tmp_path)
    path = bench.reports(folder) / "6_power_tt.rpt"
    path.write_text(path.read_text().replace("2.13e-04", "2.13e-0x"))
    with pytest.raises(bench.FlowError, match="unreadable Total"):
        bench.figures(folder)


def test_power_columns_that_do_not_add_up_fail(tmp_path):
    folder = flow_folder(tmp_path)
    path = bench.reports(folder) / "6_power_tt.rpt"
    path.write_text(path.read_text().replace("2.13e-04", "4.26e-04"))
    with pytest.raises(bench.FlowError, match="add up"):
        bench.figures(folder)


def test_power_at_another_corner_fails(tmp_path):
    folder = flow_folder(tmp_path)
    path = bench.reports(folder) / "6_power_tt.rpt"
    path.write_text(path.read_text().replace("tt_025C_1v80", "ss_100C_1v60"))
    with pytest.raises(bench.FlowError, match="tt_025C_1v80"):
        bench.figures(folder)


# the command itself
def test_failed_step_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="exited with status 1"):
        bench.run(["false"], tmp_path / "step.log", "the flow")


def test_unfinished_flow_exits_non_zero_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(flow_folder(tmp_path))],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "6_final.odb is missing" in result.stderr
