import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cpu  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def deck_log(seconds):
    return "".join(f"Total analysis time (seconds) = {value}\nTotal iterations = 12\n" for value in seconds)


def test_command_and_deck_minutes(tmp_path):
    write(tmp_path / "spec/loop/tt/command.log", "lock_minutes = 8\ncpu_minutes = 17.5\n")
    write(tmp_path / "spec/loop/cold/command.log", "cpu_minutes = 3\ncpu_minutes = 18.25\n")
    # cumulative, so the last line counts
    write(tmp_path / "spec/taps/tt/run.log", deck_log([30, 540]))
    write(tmp_path / "spec/taps/tt_sample_1/run.log", deck_log([42]))
    write(tmp_path / "spec/taps/tt_sample_2/run.log", deck_log([18]))
    table = cpu.bench_table(tmp_path / "spec")
    assert table["loop"] == {"tt": 17.5, "cold": 18.25}
    assert table["taps"]["tt"] == pytest.approx((540 + 42 + 18) / 60)
    text, total = cpu.markdown(table, "bench")
    assert total == pytest.approx(17.5 + 18.25 + 10.0)
    assert "| taps | 10.00 |  |  |  | 10.00 |" in text


def test_missing_line_fails(tmp_path):
    write(tmp_path / "spec/gate/tt/run.log", "gate_pulse = 46\n")
    with pytest.raises(cpu.CpuError, match="Total analysis time"):
        cpu.bench_table(tmp_path / "spec")
    write(tmp_path / "spec/gate/tt/run.log", deck_log([12]))
    write(tmp_path / "spec/model/slow/command.log", "block_cpu_minutes = 5\n")
    with pytest.raises(cpu.CpuError, match="cpu_minutes"):
        cpu.bench_table(tmp_path / "spec")


def test_garbled_or_missing_input_fails(tmp_path):
    write(tmp_path / "spec/ring/tt/command.log", "cpu_minutes = nan\n")
    with pytest.raises(cpu.CpuError, match="not a CPU time"):
        cpu.bench_table(tmp_path / "spec")
    write(tmp_path / "spec/ring/tt/command.log", "cpu_minutes = -2\n")
    with pytest.raises(cpu.CpuError):
        cpu.bench_table(tmp_path / "spec")
    write(tmp_path / "spec/ring/tt/command.log", "cpu_minutes = 2\n")
    (tmp_path / "spec/ring/hot").mkdir()
    with pytest.raises(cpu.CpuError, match="known corner"):
        cpu.bench_table(tmp_path / "spec")
    (tmp_path / "spec/ring/hot").rmdir()
    (tmp_path / "spec/ring/slow").mkdir()
    with pytest.raises(cpu.CpuError, match="neither"):
        cpu.bench_table(tmp_path / "spec")
    with pytest.raises(cpu.CpuError):
        cpu.bench_table(tmp_path / "nothing")


def test_main_reads_faults(tmp_path, capsys):
    write(tmp_path / "spec/ring/tt/command.log", "cpu_minutes = 2\n")
    write(tmp_path / "faults/filter/run/spec/model/tt/command.log", "cpu_minutes = 4\n")
    assert cpu.main(["cpu.py", str(tmp_path)]) == 0
    assert "benches and faults: 6.00 CPU-minutes" in capsys.readouterr().out
    write(tmp_path / "faults/broken/run/spec/model/tt/command.log", "nothing\n")
    assert cpu.main(["cpu.py", str(tmp_path)]) == 1
