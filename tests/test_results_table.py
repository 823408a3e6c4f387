import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_row_left_out_of_values_is_read_from_command_logs(tmp_path):
    write(tmp_path / "spec/values.csv", "row,where,value,unit,netlist\ngate_pulse,tt,46.5,%,schematic\n")
    write(tmp_path / "spec/supply/tt/command.log", "period_jitter_pp_ps_estimate = 9\nperiod_jitter_pp_ps = 1.95\n")
    write(tmp_path / "spec/supply/slow/command.log", "period_jitter_pp_ps = 7.5\n")
    write(tmp_path / "spec/supply/cold/command.log", "supply bench failed: dropout\n")
    lines = {name.split(" ")[0]: rest for name, *rest in results.table([tmp_path])}
    tt, slow, fast, cold, verdict, source = lines["ripple_jitter"]
    assert (tt, slow, fast, cold) == ("1.95", "7.5", "no figure", "no figure")
    assert verdict == "not met, no figure at fast, cold"
    assert source.endswith("(command logs at tt, slow)")
    assert lines["gate_pulse"][0] == "46.5"


def test_garbled_command_log_fails(tmp_path):
    write(tmp_path / "spec/values.csv", "row,where,value,unit,netlist\n")
    write(tmp_path / "spec/supply/tt/command.log", "period_jitter_pp_ps = nope\n")
    with pytest.raises(SystemExit, match="no number"):
        results.table([tmp_path])
