import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import merge_fingers  # noqa: E402

CELL = """.subckt amp a b g vdd
X1 a g b vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 b g a vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=1.5k w=10 l=0.5
X3 a b g vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C1 a b 1.5f
.ends amp
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_in_either_order_merge_and_add_up():
    merged = devices(merge_fingers.merge(CELL))
    assert "X2" not in merged
    fields = dict(item.split("=") for item in merged["X1"].split()[6:])
    assert fields["nf"] == "2"
    assert float(fields["w"]) == pytest.approx(20)
    assert float(fields["as"]) == pytest.approx(4.35)
    assert float(fields["ps"]) == pytest.approx(1510.29)
    assert merged["X1"].split()[1:5] == ["a", "g", "b", "vdd"]


def test_other_gate_length_and_elements_stay_apart():
    merged = merge_fingers.merge(CELL)
    found = devices(merged)
    assert sorted(found) == ["X1", "X3", "X4", "X5"]
    assert "nf=1" in found["X3"] and "nf=1" in found["X4"]
    assert "C1 a b 1.5f" in merged


def test_suffixes():
    assert merge_fingers.number("1.5k") == pytest.approx(1500)
    assert merge_fingers.number("3m") == pytest.approx(3e-3)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("4e-2") == pytest.approx(0.04)


@pytest.mark.parametrize("line", [
    "X9 a g b vdd sky130_fd_pr__nfet_01v8 ad=1.45 w=ten l=0.15",
    "X9 a g b vdd sky130_fd_pr__nfet_01v8 ad=1.45 l=0.15",
    "X9 a g b vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2",
    "X9 a g b vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 stray",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt c a b g vdd\n" + line + "\n.ends c\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
