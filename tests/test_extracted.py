import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from extracted import NetlistError, fold, merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_line.spice"
FF = 1e-15


def case_lines():
    return CASE.read_text().splitlines(keepends=True)


def capacitance(lines):
    """Capacitance between each unordered pair of nets, in fF."""
    pairs = {}
    for line in lines:
        match = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if match:
            value = float(match.group(3).replace("f", "e-15"))
            key = frozenset((match.group(1), match.group(2)))
            pairs[key] = pairs.get(key, 0.0) + value / FF
    return pairs


def test_body_capacitance_split_between_ends():
    folded = fold(case_lines())
    pairs = capacitance(folded)
    assert "_body" not in "".join(folded[1:])
    assert pairs[frozenset(("line", "vss"))] == pytest.approx(1 + 5)
    # node0 takes half of each body, line_end half of the far one
    assert pairs[frozenset(("node0", "vss"))] == pytest.approx(5 + 3)
    assert pairs[frozenset(("line_end", "vss"))] == pytest.approx(3)
    assert pairs[frozenset(("line", "gate"))] == pytest.approx(1)
    assert pairs[frozenset(("node0", "gate"))] == pytest.approx(1)
    # a body's coupling to its own end joins the two ends, and body to body is spread over four pairs
    assert pairs[frozenset(("line", "node0"))] == pytest.approx(0.2 + 0.2 + 0.2)
    assert pairs[frozenset(("node0", "line_end"))] == pytest.approx(0.2 + 0.2)
    assert pairs[frozenset(("line", "line_end"))] == pytest.approx(0.2)
    assert not any(line.startswith("Rfloat") for line in folded)


def test_bodies_in_either_order():
    lines = case_lines()
    first = capacitance(fold(lines))
    swapped = [line.replace("near_body", "body_x").replace("far_body", "near_body").replace("body_x", "far_body")
               for line in lines]
    assert capacitance(fold(swapped)) == pytest.approx(first)


def test_devices_and_ports_kept():
    folded = fold(case_lines())
    assert folded[1].startswith(".subckt line_pair line node0 line_end gate vss")
    assert sum(line.startswith("R0 ") or line.startswith("R1 ") for line in folded) == 2
    assert folded[-1].startswith(".ends")


def test_body_without_resistor_fails():
    lines = [line for line in case_lines() if not line.startswith("R1 ")]
    with pytest.raises(NetlistError):
        fold(lines)


def test_garbled_capacitance_fails():
    lines = [line.replace("6e-15", "6e-1x5") for line in case_lines()]
    with pytest.raises(NetlistError):
        fold(lines)


def test_no_floating_net_fails():
    with pytest.raises(NetlistError):
        fold([line for line in case_lines() if not line.startswith("Rfloat")])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "extracted.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


FINGERS = """.subckt pair a b vss
X0 vss g a vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1.45 ps=10.29 w=10 l=2
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.5
X3 a b sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
X4 a b sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
X5 b a sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
C0 a vss 1e-15
.ends pair
"""


def test_parallel_fingers_merged():
    merged = merge_parallel(FINGERS.splitlines(keepends=True))
    devices = [line.split() for line in merged if line.startswith("X")]
    assert len(devices) == 4
    long_pair = next(words for words in devices if "l=2" in words)
    assert long_pair[-2:] == ["m=2", "mult=2"]
    # diffusion is averaged over the fingers, so m times it gives the drawn total
    parameters = dict(word.split("=") for word in long_pair[6:])
    assert parameters["m"] == parameters["mult"] == "2"
    assert float(parameters["ad"]) == pytest.approx((1.45 + 0) / 2)
    assert float(parameters["as"]) == pytest.approx((2.9 + 1.45) / 2)
    assert float(parameters["ps"]) == pytest.approx((20.58 + 10.29) / 2)
    assert any("l=0.5" in words and words[-2:] == ["m=1", "mult=1"] for words in devices)
    # a capacitor's plates are not interchangeable
    capacitors = [words for words in devices if "cap_mim" in words[3]]
    assert sorted((words[1], words[-1]) for words in capacitors) == [("a", "mult=2"), ("b", "mult=1")]
    assert any(line.startswith("C0 ") for line in merged)


def test_merge_keeps_the_order_of_other_lines():
    merged = merge_parallel(FINGERS.splitlines(keepends=True))
    assert merged[0].startswith(".subckt pair")
    assert merged[-1].startswith(".ends")


def test_merge_refuses_a_garbled_size():
    with pytest.raises(NetlistError):
        merge_parallel([line.replace("as=2.9", "as=2.x9") for line in FINGERS.splitlines(keepends=True)])


@pytest.mark.parametrize("count", ["m=2", "mult=2"])
def test_merge_refuses_a_device_already_multiplied(count):
    with pytest.raises(NetlistError):
        merge_parallel([f"X0 a g vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 {count}\n"])
