from pathlib import Path

import pytest

from kenola.loop_check import CELL, break_loop

AMP = """\
.subckt amp INP OUTP VDD VSS
* return device
xm5p s5p YP VSS VSS nfet w=10 l=0.15
xm6p s6p YP VSS VSS nfet w=10 l=0.15
xm2p YP INP XP XP pfet w=8
+ l=0.35
ccy YP VSS 3f
xm5n s5n YN VSS VSS nfet w=10 l=0.15
xm6n s6n YN VSS VSS nfet w=10 l=0.15
xm2n YN INP XN XN pfet w=8 l=0.35
.ends
"""


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


def test_only_the_return_gate_leaves_its_net():
    text, gates = break_loop(AMP)
    assert gates == {"xm5p": "yp", "xm5n": "yn"}
    assert device(text, "xm5p")[:5] == ["xm5p", "s5p", "loop_gate_p", "VSS", "VSS"]
    assert device(text, "xm5n")[2] == "loop_gate_n"
    assert device(text, "xm6p")[2] == "loop_drive_p"
    assert device(text, "xm6n")[2] == "loop_drive_n"
    assert device(text, "xm2p")[:2] == ["xm2p", "loop_drive_p"]
    assert device(text, "xm2p")[-1] == "l=0.35"
    assert device(text, "ccy")[1] == "loop_drive_p"
    assert "YP" not in text.split() and "YN" not in text.split()


def test_sides_are_not_swapped():
    text, _ = break_loop(AMP)
    assert "loop_drive_n" not in device(text, "xm6p")
    assert "loop_drive_p" not in device(text, "xm2n")


@pytest.mark.parametrize("text, message", [
    (AMP.replace("xm5p", "xm9p"), "xm5p"),
    (AMP.replace("xm5n s5n", "xm5n s5n YN VSS VSS nfet\nxm5n s5m"), "xm5n"),
    (AMP.replace(".subckt amp INP", ".subckt amp YP INP"), "port"),
    (AMP.replace("ccy YP VSS", "ccy loop_gate_p VSS"), "loop_gate_p"),
    (AMP.replace("xm6p s6p YP", "xm6p s6p XQ").replace("xm2p YP", "xm2p XQ").replace("ccy YP", "ccy XQ"),
     "drives nothing"),
    ("xm5p a b c d nfet\n", "subckt"),
])
def test_a_cell_that_cannot_be_broken_fails(text, message):
    with pytest.raises(ValueError, match=message):
        break_loop(text)


def test_the_amplifier_cell_breaks():
    text, gates = break_loop((Path(__file__).resolve().parent.parent / CELL).read_text())
    assert set(gates) == {"xm5p", "xm5n"}
    assert device(text, "xm5p")[2] == "loop_gate_p"
    assert device(text, "xm5n")[2] == "loop_gate_n"
