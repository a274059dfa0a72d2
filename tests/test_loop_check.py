import math
import subprocess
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


DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_check.sp"

# a loop with a known gain: an inverting gain of 100 behind 10 kohm drives a 1 pF gate,
# so T = 100/(1 + s 10k 1p), while the voltage injection alone would read 100 + s 10k 1p
KNOWN_LOOP = """\
known loop
egain drive_s 0 gate 0 -100
rsource drive_s loop_drive_p 10k
cgate loop_gate_p 0 1p
{probes}
.control
alter @vzp[acmag] = 1
ac lin 3 {f1} {f3}
let tv = {tv}
set vplot = $curplot
alter @vzp[acmag] = 0
alter @izp[acmag] = 1
ac lin 3 {f1} {f3}
let ti = {ti}
let tvv = {{$vplot}}.tv
let loop = {loop}
let re = real(loop)
let im = imag(loop)
print re im
.endc
.end
"""


def deck_line(start):
    lines = [line.strip() for line in DECK.read_text().splitlines() if line.strip().startswith(start)]
    assert len(lines) == 1, start
    return lines[0]


def test_double_injection_reads_a_known_loop(tmp_path):
    # the probes and formulas are taken from the deck itself, with the amplifier's nets renamed
    def local(text):
        return text.replace("xdut.xamp.", "").replace("loop_gate_p", "gate")

    probes = "\n".join(local(deck_line(name)) for name in ("vzp ", "izp "))
    formula = {name: local(deck_line(f"let {name} = ")).split("=", 1)[1].strip() for name in ("tv", "ti", "loop")}
    frequencies = [1e6, 15.9155e6, 30.8310e6]
    text = KNOWN_LOOP.format(probes=probes, f1=frequencies[0], f3=frequencies[2], **formula)
    text = text.replace("loop_gate_p", "gate")
    (tmp_path / "known.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit() and "\t" in line]
    assert len(rows) == 3, result.stdout
    for (index, frequency, re, im), f in zip(rows, frequencies):
        expected = 100 / (1 + 2j * math.pi * f * 10e3 * 1e-12)
        assert abs(complex(float(re), float(im)) - expected) < 1e-3 * abs(expected), (f, re, im)


def test_wiring_of_y_stays_on_the_driving_side(tmp_path):
    from kenola.loop_check import write_copy
    cell, copy = tmp_path / "amp.spice", tmp_path / "copy.spice"
    cell.write_text(AMP)
    write_copy(cell, copy, caps={"XP": 80e-15, "YP": 30e-15, "YN": 30e-15})
    text = copy.read_text()
    assert device(text, "cwire_yp")[1] == "loop_drive_p"
    assert device(text, "cwire_yn")[1] == "loop_drive_n"
    assert device(text, "cwire_xp")[1] == "XP"
