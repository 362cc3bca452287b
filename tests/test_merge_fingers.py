"""layout/merge_fingers.py on small netlists typed here"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33
+ w=2 l=0.15
X3 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.16 as=0.29 ps=2.16 w=1 l=0.15
X5 A B sky130_fd_pr__res_high_po_1p41 l=2
C0 Y VSS 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def test_parallel_fingers_become_one_instance_with_their_sums():
    text, (fingers, count) = merge_fingers.merge(NETLIST)
    assert (fingers, count) == (5, 3)
    first = devices(text)[0]
    assert first[:6] == ["Xm0_A", "Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    params = dict(word.split("=") for word in first[6:])
    assert params["w"] == "2" and params["l"] == "0.15" and params["m"] == "3" and params["mult"] == "3"
    # each net keeps the fingers' sum: Y had 0.33 + 0 (the swapped finger's source) + 0.33, VSS 0.62 + 0.33 + 0.33
    assert float(params["ad"]) * 3 == pytest.approx(0.66)
    assert float(params["as"]) * 3 == pytest.approx(1.28)
    assert float(params["pd"]) * 3 == pytest.approx(4.66)
    assert float(params["ps"]) * 3 == pytest.approx(9.28)


def test_other_gates_widths_and_lines_stay_apart():
    text, _ = merge_fingers.merge(NETLIST)
    names = [words[0] for words in devices(text)]
    assert names == ["Xm0_A", "Xm1_B", "Xm2_A"]
    assert "X5 A B sky130_fd_pr__res_high_po_1p41 l=2" in text
    assert "C0 Y VSS 1.5e-15" in text
    assert text.index("Xm1_B") < text.index("X5 A B")


def test_a_suffixed_perimeter_is_read_as_its_value():
    text, _ = merge_fingers.merge("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=217.17 ps=1.54658k w=2 l=0.5\n"
                                  "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.5\n")
    params = dict(word.split("=") for word in devices(text)[0][6:])
    assert float(params["ps"]) * 2 == pytest.approx(1546.58 + 2.33)
    assert float(params["pd"]) * 2 == pytest.approx(4.66)


def test_a_garbled_value_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="ps is not a number"):
        merge_fingers.merge("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ps=1.5kk w=2 l=0.15\n")


def test_a_device_of_several_fingers_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="already several fingers"):
        merge_fingers.merge("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2\n")


def test_a_device_without_a_width_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="has no w"):
        merge_fingers.merge("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15\n")


def test_the_script_fails_on_a_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers:" in capsys.readouterr().err
