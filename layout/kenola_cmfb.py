import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import MET1, MET2, MET3, Rect, narrow_resistor, turned  # noqa: E402
from hand import Cell, write_trial  # noqa: E402
from rows import TAP_STEP, WIDE_STEP, after, bar_y, device, gate_x, join, stub  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "kenola_cmfb"


def draw():
    cell = Cell(NAME)

    # averaging resistors along x with a dummy on each side; OUT ends on the left
    rx = 21.8
    rows = [0.635 + k * 2.27 for k in range(4)]
    units = [("dummy_r0", "VSS", "VSS"), ("xrap", "CMS", "OUTP"), ("xran", "CMS", "OUTN"),
             ("dummy_r3", "VSS", "VSS")]
    for (name, right, left), ry in zip(units, rows):
        cell.put(turned(narrow_resistor(name, 0.35, 38.0, right, left)), rx, ry)
    end_left, end_right = rx - 20.0, rx + 20.0

    # sense pair xms (A) and xmr (B) as ABBA, tail to its right
    ny = 2.18
    pair = []
    x = 45.0
    for name, drain, gate in [("xms_a", "A", "CMS"), ("xmr_a", "B", "VCM"),
                              ("xmr_b", "B", "VCM"), ("xms_b", "A", "CMS")]:
        pair.append(device(cell, name, "n", True, 4.0, 1.0, 1, (drain, gate, "t", "VSS"), x, ny))
        x = after(pair[-1])
    tail = device(cell, "xmt", "n", True, 5.0, 1.0, 2, ("t", "VBN", "VSS", "VSS"),
                  after(pair[3], WIDE_STEP), ny, tie=True)
    for left, right in zip(pair, pair[1:] + [tail]):
        join(cell, left, right)

    # mirror loads xmla (A) and xmlb (B) as ABBA over the pair, xmic to their left; upside down,
    # so that drains and gates face the tracks between the rows
    track = [8.9, 9.7, 10.5, 11.3]
    band = 11.9
    load_y = band + 8.0 + 1.15
    loads = []
    x = 45.5
    for name, drain in [("xmla_a", "A"), ("xmlb_a", "B"), ("xmlb_b", "B"), ("xmla_b", "A")]:
        loads.append(device(cell, name, "p", True, 8.0, 2.0, 1, (drain, "B", "VDD", "VDD"),
                            x, load_y, flip_y=True, tie=True))
        x = after(loads[-1])
    source_x = loads[0].origin[0] - (5 * 1.0 + 6 * 0.29) - TAP_STEP
    source = device(cell, "xmic", "p", True, 8.0, 1.0, 5, ("XC", "A", "VDD", "VDD"), source_x, load_y,
                    flip_y=True, tie=True)
    for left, right in zip([source] + loads, loads):
        join(cell, left, right)

    # xca, gate on A, every other terminal on VSS
    cap_x = source_x - 1.06 - 1.5 - (2 * 10.0 + 3 * 0.29 + 1.9)
    cap_y = band + 10.0 + 1.15
    cap = device(cell, "xca", "n", False, 10.0, 10.0, 2, ("VSS", "A", "VSS", "VSS"), cap_x, cap_y,
                 flip_y=True, tie=True)

    # tracks between the rows, bottom to top: CMS and t, XC and VCM, A, B
    t_low, t_mid, t_a, t_b = track

    # OUTP and OUTN straight down to their pins
    edge = 0.0
    pins = {}
    for net, x, ry in (("OUTP", end_left - 0.5, rows[1]), ("OUTN", end_left + 0.5, rows[2])):
        cell.via(x, ry, MET1, MET3)
        cell.wire(MET3, [(x, ry), (x, edge + 0.2)])
        pins[net] = Rect(MET3, x - 0.2, edge, x + 0.2, edge + 0.6)

    # CMS from both right ends up to the pair's outer gates
    for ry in rows[1:3]:
        cell.via(end_right, ry, MET1, MET3)
    cell.wire(MET3, [(end_right, rows[1]), (end_right, t_low)])
    cell.via(end_right, t_low, MET2, MET3)
    for placed in (pair[0], pair[3]):
        stub(cell, gate_x(placed), bar_y(placed, "g"), t_low)
    cell.wire(MET2, [(end_right, t_low), (gate_x(pair[3]), t_low)])

    # VCM from the inner gates down to its pin
    vcm_x = (gate_x(pair[1]) + gate_x(pair[2])) / 2
    for placed in (pair[1], pair[2]):
        stub(cell, gate_x(placed), bar_y(placed, "g"), t_mid)
    cell.wire(MET2, [(gate_x(pair[1]), t_mid), (gate_x(pair[2]), t_mid)])
    cell.via(vcm_x, t_mid, MET2, MET3)
    cell.wire(MET3, [(vcm_x, t_mid), (vcm_x, edge + 0.2)])
    pins["VCM"] = Rect(MET3, vcm_x - 0.2, edge, vcm_x + 0.2, edge + 0.6)

    # t: pair sources along their bars, then up and over to the tail's drain
    t_x = gate_x(pair[3]) + 0.6
    source_y = bar_y(pair[0], "s")
    for placed in pair:
        cell.via(placed.origin[0] + 0.79, source_y, MET1, MET2)
    cell.wire(MET2, [(pair[0].origin[0] + 0.79, source_y), (t_x, source_y)])
    cell.via(t_x, source_y, MET2, MET3)
    cell.wire(MET3, [(t_x, source_y), (t_x, t_low)])
    cell.via(t_x, t_low, MET2, MET3)
    tail_drain_x = tail.origin[0] + 1.435
    stub(cell, tail_drain_x, bar_y(tail, "d"), t_low)
    cell.wire(MET2, [(t_x, t_low), (tail_drain_x, t_low)])

    # VBN straight down from the tail's gate pad
    vbn_x = tail.origin[0] + tail.drain_x + 1.0
    cell.via(vbn_x, bar_y(tail, "g"), MET1, MET3)
    cell.wire(MET3, [(vbn_x, bar_y(tail, "g")), (vbn_x, edge + 0.2)])
    pins["VBN"] = Rect(MET3, vbn_x - 0.2, edge, vbn_x + 0.2, edge + 0.6)

    # stubs of the two rows overlap in height, so each drain stub stands clear of the other row's
    # A: pair and load drains, xmic's gate and xca's gate
    a_ends = []
    for placed, offset in ((pair[0], 0.8), (pair[3], 0.8), (loads[0], 1.2), (loads[3], 0.7)):
        stub(cell, placed.origin[0] + offset, bar_y(placed, "d"), t_a)
        a_ends.append(placed.origin[0] + offset)
    for placed in (source, cap):
        stub(cell, gate_x(placed), bar_y(placed, "g"), t_a)
        a_ends.append(gate_x(placed))
    cell.wire(MET2, [(min(a_ends), t_a), (max(a_ends), t_a)])

    # B: pair and load drains, every load gate
    b_ends = []
    for placed, offset in ((pair[1], 1.3), (pair[2], 0.76), (loads[1], 1.23), (loads[2], 1.26)):
        stub(cell, placed.origin[0] + offset, bar_y(placed, "d"), t_b)
        b_ends.append(placed.origin[0] + offset)
    for placed in loads:
        stub(cell, gate_x(placed), bar_y(placed, "g"), t_b)
        b_ends.append(gate_x(placed))
    cell.wire(MET2, [(min(b_ends), t_b), (max(b_ends), t_b)])

    # XC from xmic's drain to the left edge and down
    xc_x = 0.25
    xc_stub = source.origin[0] + 0.3
    stub(cell, xc_stub, bar_y(source, "d"), t_mid)
    cell.wire(MET2, [(xc_stub, t_mid), (xc_x, t_mid)])
    cell.via(xc_x, t_mid, MET2, MET3)
    cell.wire(MET3, [(xc_x, t_mid), (xc_x, edge + 0.2)])
    pins["XC"] = Rect(MET3, xc_x - 0.2, edge, xc_x + 0.2, edge + 0.6)

    # VSS: dummies, pair and tail taps, xca, one strip down to the pin
    for ry in (rows[0], rows[3]):
        for x in (end_left, end_right):
            cell.via(x, ry, MET1, MET2)
        cell.wire(MET2, [(end_left, ry), (end_right, ry)])
    tap_x = pair[0].origin[0] - 0.4
    cell.wire(MET2, [(end_right, rows[0]), (tap_x, rows[0])])
    cell.via(tap_x, bar_y(pair[0], "b"), MET1, MET2)
    vss_x0, vss_x1 = 20.0, 22.0
    cap_top = bar_y(cap, "b")
    cell.rect(MET3, vss_x0, edge, vss_x1, cap_top + 0.25)
    for y in (rows[0], rows[3]):
        for x in (vss_x0 + 0.5, vss_x1 - 0.5):
            cell.via(x, y, MET2, MET3)
    for y in (bar_y(cap, "d"), cap_top):
        for x in (vss_x0 + 0.5, vss_x1 - 0.5):
            cell.via(x, y, MET1, MET3)
    pins["VSS"] = Rect(MET3, vss_x0, edge, vss_x1, edge + 2.0)

    # VDD: the loads' and xmic's joined bulk bar, one strip down to the pin
    vdd_x1 = vbn_x - 1.2
    vdd_x0 = vdd_x1 - 2.0
    vdd_top = bar_y(loads[3], "b")
    cell.rect(MET3, vdd_x0, edge, vdd_x1, vdd_top + 0.25)
    for x in (vdd_x0 + 0.5, vdd_x1 - 0.5):
        cell.via(x, vdd_top, MET1, MET3)
    pins["VDD"] = Rect(MET3, vdd_x0, edge, vdd_x1, edge + 2.0)

    for net, rect in pins.items():
        cell.pin(net, MET3, rect)
    cell.merge_wells()
    return cell


def main():
    write_trial(draw(), ROOT)


if __name__ == "__main__":
    main()
