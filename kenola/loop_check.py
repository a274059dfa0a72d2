"""Broken-loop check of the residue amplifier's local loop.

    python3 -m kenola.loop_check CORNER [CORNER ...]

The loop X -> M2 -> Y -> M5 -> X is broken at the gate of the return device
M5 in a copy of the amplifier written to build/loop_check/. In the copy every
use of M5's gate net becomes loop_drive_<side> and M5's own gate becomes
loop_gate_<side>, so benches/loop_check.sp can place its probe between them.
The copy is simulated inside kenola_mdac with its real load, and the table is
printed beside amp_loop's figures for the same corners. The copy carries the
drawn core's extracted wiring on X, Y and OUT, each net's whole capacitance
(to ground and to every other net) lumped to VSS, from Magic's netlist of the
drawn core (make extracted); amp_loop runs on the extracted core itself.
"""

import re
import subprocess
import sys
from pathlib import Path

from kenola import design_runs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import budget  # noqa: E402
import extracted  # noqa: E402

CELL = Path("cells/kenola_amp.spice")
COPY = Path("build/loop_check/kenola_amp.spice")
CMFB_CELL = Path("cells/kenola_cmfb.spice")
CMFB_COPY = Path("build/loop_check/kenola_cmfb.spice")
CMFB_DEVICES = {"xmic": "c"}
CONFIG = "benches/loop_check.toml"
DEVICES = {"xm5p": "p", "xm5n": "n"}
MAGIC = Path("build/layout/kenola_mdac.magic.spice")
# amplifier net and its name in the drawn core's extraction
WIRED = {"XP": "xamp_xp", "XN": "xamp_xn", "YP": "xamp_yp", "YN": "xamp_yn", "OUTP": "outp",
         "OUTN": "outn"}


def wiring(path=MAGIC):
    """Extracted capacitance of each wired net, in F."""
    if not Path(path).exists():
        raise SystemExit(f"{path} is missing: run make extracted")
    _, _, caps = extracted.read_netlist(path)
    totals = budget.node_caps(caps)
    missing = [net for net in WIRED.values() if net not in totals]
    if missing:
        raise SystemExit(f"{path}: no capacitance on {', '.join(missing)}")
    return {net: totals[name] for net, name in WIRED.items()}


def add_wiring(text, caps):
    lines = [f"cwire_{net.lower()} {net} VSS {value:.4g}" for net, value in caps.items()]
    head, tail = text.rsplit(".ends", 1)
    return head + "* extracted wiring of the drawn core, lumped to VSS\n" + "\n".join(lines) + "\n.ends" + tail


def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, devices=DEVICES):
    """Copy of a subcircuit with each device's gate split from its net.

    Returns the new text and, for each device, the gate net that it had.
    """
    lines = logical_lines(text)
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError(f"expected one .subckt, found {len(header)}")
    ports = {name.lower() for name in lines[header[0]].split()[2:] if "=" not in name}

    taken = {token.lower() for line in lines for token in line.split()}
    gates = {}
    for device, side in devices.items():
        found = [i for i, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
        if len(found) != 1:
            raise ValueError(f"{device}: expected one instance, found {len(found)}")
        tokens = lines[found[0]].split()
        if len(tokens) < 6:
            raise ValueError(f"{device}: too few nodes in '{lines[found[0]]}'")
        gate = tokens[2].lower()
        if gate in ports:
            raise ValueError(f"{device}: gate net {gate} is a port, so the copy cannot rename it")
        for new in (f"loop_drive_{side}", f"loop_gate_{side}"):
            if new in taken:
                raise ValueError(f"{new} is already a name in the cell")
        gates[device] = gate

        renamed = []
        for i, line in enumerate(lines):
            if i == found[0] or line.startswith("*") or line.startswith("."):
                renamed.append(line)
                continue
            parts = line.split()
            renamed.append(" ".join(f"loop_drive_{side}" if part.lower() == gate else part for part in parts)
                           if gate in (part.lower() for part in parts) else line)
        tokens[2] = f"loop_gate_{side}"
        renamed[found[0]] = " ".join(tokens)
        if not any(f"loop_drive_{side}" in line.split() for line in renamed):
            raise ValueError(f"{device}: gate net {gate} drives nothing else, so there is no loop to break")
        lines = renamed

    return "\n".join(lines) + "\n", gates


def write_copy(cell=CELL, copy=COPY, devices=DEVICES, caps=None):
    # the wiring goes in before the break, so that Y's stays on the driving side of it
    text = cell.read_text()
    if caps:
        text = add_wiring(text, caps)
    text, gates = break_loop(text, devices)
    copy.parent.mkdir(parents=True, exist_ok=True)
    note = ", ".join(f"{device} gate {net} -> loop_gate" for device, net in gates.items())
    copy.write_text(f"* written by kenola.loop_check from {cell}, not edited by hand: {note}\n" + text)
    return gates


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m kenola.loop_check CORNER [CORNER ...]")
    corners = argv[1:]
    caps = wiring()
    gates = write_copy(caps=caps)
    write_copy(CMFB_CELL, CMFB_COPY, CMFB_DEVICES)
    broken = design_runs.run_corners(CONFIG, "loop_check", corners, out="build/loop_check/sim", suffixes=None)
    closed = design_runs.run_corners("signoff/kenola.toml", "amp_loop", corners, out="build/loop_check/amp_loop")
    cmfb_broken = design_runs.run_corners(CONFIG, "cmfb_check", corners, out="build/loop_check/cmfb", suffixes=None)
    cmfb_fit = design_runs.run_corners("signoff/kenola.toml", "cmfb_loop", corners, out="build/loop_check/cmfb_loop")
    cmfb_step = design_runs.run_corners("signoff/kenola.toml", "bias_loop", corners, out="build/loop_check/bias_loop")

    title = "Local loop of the residue amplifier, broken at M5's gate"
    print(title)
    print("=" * len(title))
    print()
    print(LEAD.format(gates=", ".join(f"{net} ({device})" for device, net in gates.items()),
                      wiring=", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in caps.items())))
    print()
    rows = {}
    for corner in corners:
        rows[corner] = {
            "broken loop, differential (deg)": broken[corner]["pm_diff_deg"],
            "amp_loop, differential (deg)": closed[corner]["pm_diff_deg"],
            "broken loop, common mode (deg)": broken[corner]["pm_cm_deg"],
            "amp_loop, common mode (deg)": closed[corner]["pm_cm_deg"],
            "closed-loop step, differential (deg)": broken[corner].get("step_pm_diff_deg", "no undershoot"),
            "closed-loop step, common mode (deg)": broken[corner].get("step_pm_cm_deg", "no undershoot"),
            "step undershoot over peak, differential": broken[corner].get("step_undershoot_diff", 0.0),
            "step undershoot over peak, common mode": broken[corner].get("step_undershoot_cm", 0.0),
            "loop gain at 10 kHz, differential (dB)": broken[corner]["gain_10k_diff_db"],
            "loop gain at 10 kHz, common mode (dB)": broken[corner]["gain_10k_cm_db"],
            "unity-gain frequency, differential (MHz)": broken[corner]["unity_diff_mhz"],
            "unity-gain frequency, common mode (MHz)": broken[corner]["unity_cm_mhz"],
        }
    print(design_runs.table("loop_check", rows))
    print()
    print(CMFB_LEAD)
    print()
    rows = {}
    for corner in corners:
        rows[corner] = {
            "broken loop (deg)": cmfb_broken[corner]["cmfb_broken_pm_deg"],
            "bias_loop, closed-loop step (deg)": cmfb_step[corner]["cmfb_step_pm_deg"],
            "cmfb_loop, ac fit (deg)": cmfb_fit[corner]["phase_margin_deg"],
            "loop gain at 10 Hz (dB)": cmfb_broken[corner]["cmfb_gain_10_db"],
            "unity-gain frequency (MHz)": cmfb_broken[corner]["cmfb_unity_mhz"],
        }
    print(design_runs.table("cmfb", rows))
    print()
    print(RUNS.format(corners=",".join(corners)))
    return 0


LEAD = """\
The broken loop is simulated on the schematic, because no source can be inserted in the loop of an
extracted netlist. Its amplifier carries the drawn core's extracted wiring of X, Y and OUT, each
net's whole capacitance lumped to VSS ({wiring}). The amp_loop figures beside it come from
signoff/kenola.toml, which simulates the extracted core itself. The local loop of the residue amplifier (OUT, the string, X, M2's drain current, Y,
M5's gate, OUT) is broken at the gate of the common-source device M5 on each side, in a copy of the
amplifier written at run time in which only M5's gate leaves its net {gates}. The Miller capacitor
stays on Y. The copy is simulated inside kenola_mdac with the next stage and its sub-ADC as load,
biased as in amp_loop.

Middlebrook's double injection is used. A series voltage and then a shunt current are injected at
M5's gate, and the two return ratios Tv and Ti give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2),
which holds although M5's gate capacitance loads Y. The margin is the distance of the phase of T from
the nearest odd multiple of 180 deg where T crosses 0 dB. A 1 uF capacitor on the CMFB's node A
holds Ic still in this deck and in amp_loop, so the common-mode figures are those of the local loop
alone; the CMFB's slow motion had taken the undershoot out of amp_loop's common-mode step at
ss_cold. The common-mode loop broken at M5's gate reads near 180 deg far below its crossover with
the CMFB held too, for a cause that was not found, so the deck checks the sign of the loop at
10 Hz in the differential mode only.

The same deck then closes the loop and steps a 5 uA current into X, in common mode and then
differentially. The closed loop at X rings as a damped band-pass, so the ratio of the first
undershoot to the first peak, both taken from the level 9 ns after the step, gives zeta and the
margin of the equivalent two-pole loop. A loop of 76 deg or more (zeta of 1) shows no undershoot.
amp_loop reads its margins by this step on the stage in kenola_mdac with the unbroken amplifier, so
it runs on an extracted core too. Its earlier reading, from the -3 dB points of the closed loop's ac
response at X, was 6 to 7 deg above the broken loop in common mode on this amplifier."""

CMFB_LEAD = """\
The CMFB loop is broken in the same way at the gate of xmic, the PMOS that drives Ic into the
string centre, in a copy of kenola_cmfb in which only that gate leaves its net A. Its margin is set
beside cmfb_loop's second-order fit of the output common mode's response to VCM, and beside
bias_loop's closed-loop step, a current step into the string centre read at the output common mode."""

RUNS = """\
The broken-loop figures come from `python3 -m kenola.loop_check`, which runs `signoff sim
benches/loop_check.toml loop_check --corner {corners}` and `... cmfb_check`, and the amp_loop,
cmfb_loop and bias_loop figures from `signoff sim signoff/kenola.toml BENCH --corner {corners}` in
the same call. This file is written by `make loop-check` and is not edited by hand."""


if __name__ == "__main__":
    sys.exit(main(sys.argv))
