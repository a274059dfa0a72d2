import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import MET1, MET2, MET3, Rect, mim, narrow_resistor, resistor, turned  # noqa: E402
from hand import Cell, write_trial  # noqa: E402
from rows import TAP_STEP, WIDE_STEP, after, bar_y, device, gate_x, join, stub  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "kenola_stagebias"

# mirrored neighbours whose gate pads face each other and carry one net
PAD_STEP = 2.04

UNIT_W, UNIT_L = 5.73, 7.6
UNIT_PITCH = 7.13


def draw():
    cell = Cell(NAME)
    pins = {}

    # vcmi capacitor at the lower left, mirrored so that its top-plate island is on the left
    cap_x, cap_y = 2.0, 5.0
    cap = cell.put(mim("xcvcmi", 15, 15, "VCMI", "VSS"), cap_x + 15, cap_y, flip_x=True)

    # nmos row: cascode beside its sink, then the error amplifier
    ny = 5.0
    x = 19.5
    n = {}
    for name, width, length, fingers, nets, tie in [
            ("xm3cr", 3.5, 0.35, 1, ("VCMI", "VBNC", "n3r", "VSS"), False),
            ("xm3r", 5.0, 1.0, 2, ("n3r", "VBN", "VSS", "VSS"), True),
            ("xmncr", 3.5, 0.35, 1, ("VBN", "VBNC", "nc", "VSS"), False),
            ("xmnr", 5.0, 1.0, 2, ("nc", "VBN", "VSS", "VSS"), True),
            ("xmnqc", 3.5, 0.35, 1, ("VBPC", "VBNC", "nq", "VSS"), False),
            ("xmnq", 5.0, 1.0, 2, ("nq", "VBN", "VSS", "VSS"), True),
            ("xmot", 5.0, 1.0, 2, ("ot", "VBN", "VSS", "VSS"), True)]:
        if n:
            last = list(n.values())[-1]
            x = after(last, TAP_STEP if last.width == width else WIDE_STEP)
        n[name] = device(cell, name, "n", True, width, length, fingers, nets, x, ny, tie=tie)
    # pair mirrored about the axis between its gate pads
    xmoa_x = after(n["xmot"], WIDE_STEP)
    n["xmoa"] = device(cell, "xmoa", "n", True, 4.0, 0.5, 1, ("VBP", "XR", "ot", "VSS"), xmoa_x, ny)
    pair_gap = 4.0
    xmob_x = round(n["xmoa"].x_hi + pair_gap + n["xmoa"].drain_x, 3)
    n["xmob"] = device(cell, "xmob", "n", True, 4.0, 0.5, 1, ("od", "Q", "ot", "VSS"), xmob_x, ny,
                       flip_x=True)
    row = list(n.values())
    for left, right in zip(row, row[1:]):
        join(cell, left, right)

    # pmos row, upside down so that drains and gates face the nmos row
    py = 27.6
    p = {}
    x = 19.5
    for name, lvt, width, fingers, nets, tie, flip_x in [
            ("xmpdc", False, 11.1, 2, ("IBIAS", "VSS", "pd", "VDD"), False, False),
            ("xmpd", False, 11.1, 2, ("pd", "IBIAS", "VDD", "VDD"), True, False),
            ("xmp3", False, 11.1, 2, ("p3", "IBIAS", "VDD", "VDD"), True, False),
            ("xm1r", False, 11.1, 2, ("pr", "IBIAS", "VDD", "VDD"), True, False),
            ("xmp3c", False, 11.1, 2, ("VBNC", "VSS", "p3", "VDD"), False, False),
            ("xm1rc", False, 10.1, 1, ("XR", "VBPC", "pr", "VDD"), False, False),
            ("xmac_a", False, 10.67, 5, ("Q", "VBPC", "pa", "VDD"), False, False),
            ("xma_a", True, 10.67, 5, ("pa", "VBP", "VDD", "VDD"), True, False),
            ("xma_b", True, 10.67, 5, ("pa", "VBP", "VDD", "VDD"), True, True),
            ("xmac_b", False, 10.67, 5, ("Q", "VBPC", "pa", "VDD"), False, True)]:
        fingers_x = round(fingers * 0.5 + (fingers + 1) * 0.29, 3)
        if p:
            last = list(p.values())[-1]
            if flip_x and not last.flip_x:
                x = round(last.x_hi + PAD_STEP + fingers_x, 3)
            else:
                step = TAP_STEP if last.width == width else WIDE_STEP
                x = round(last.x_hi + step + (fingers_x if flip_x else 0), 3)
        p[name] = device(cell, name, "p", lvt, width, 0.5, fingers, nets, x, py, flip_x=flip_x,
                         flip_y=True, tie=tie)
    row = list(p.values())
    for left, right in zip(row, row[1:]):
        join(cell, left, right)

    # small pmos over the capacitor
    ly = 22.3
    small = {}
    small["xm2r"] = device(cell, "xm2r", "p", True, 3.2, 0.35, 4, ("VCMI", "VCMI", "XR", "XR"), 2.8, ly,
                           tie=True)
    small["xmq"] = device(cell, "xmq", "p", False, 1.5, 0.5, 1, ("VBPC", "VBPC", "VDD", "VDD"), 9.1, ly,
                          tie=True)
    small["xmod"] = device(cell, "xmod", "p", True, 4.0, 1.0, 1, ("od", "od", "VDD", "VDD"),
                           after(small["xmq"], WIDE_STEP), ly, tie=True)
    moo_x = round(small["xmod"].x_hi + PAD_STEP + 1.58, 3)
    small["xmoo"] = device(cell, "xmoo", "p", True, 4.0, 1.0, 1, ("VBP", "od", "VDD", "VDD"), moo_x, ly,
                           flip_x=True, tie=True)
    join(cell, small["xmq"], small["xmod"])
    join(cell, small["xmod"], small["xmoo"])

    # arm replica string with a dummy at each end; Q at the lower right, VCM at the upper left
    ra_y = 36.5
    ra_x0 = 0.6 + UNIT_W / 2 + 0.2
    chain = ["VCM", "ra6", "ra5", "ra4", "ra3", "ra2", "ra1", "Q"]
    ra = []
    for slot in range(9):
        cx = round(ra_x0 + slot * UNIT_PITCH, 3)
        if slot in (0, 8):
            unit = resistor(f"dummy_ra{slot}", UNIT_W, UNIT_L, "VSS", "VSS")
        else:
            k = slot - 1
            upper, lower = chain[k], chain[k + 1]
            if k % 2 == 1:
                upper, lower = lower, upper
            unit = resistor(f"xra{7 - k}", UNIT_W, UNIT_L, upper, lower)
        placed = cell.put(unit, cx, ra_y)
        placed.cx = cx
        ra.append(placed)

    # divider and vbnc resistors along x
    r1_y, r2_y = 44.22, 46.49
    xrxa = cell.put(turned(narrow_resistor("xrxa", 0.35, 29.14, "XR", "VCM")), 1.0 + 16.8, r1_y)
    xrbn = cell.put(turned(narrow_resistor("xrbn", 0.35, 14.0, "VBNC", "VBN")), 38.0 + 9.23, r1_y)
    xrxb = cell.put(turned(narrow_resistor("xrxb", 0.35, 53.9, "VDD", "XR")), 1.0 + 29.23, r2_y)

    # bottom-edge pins, left to right
    edge = 0.0
    for net, x in (("VCMI", 0.35), ("VCM", 3.9), ("IBIAS", 58.2), ("VBN", 59.6), ("VBNC", 61.0),
                   ("VBP", 62.4), ("VBPC", 63.8)):
        pins[net] = Rect(MET3, x - 0.2, edge, x + 0.2, edge + 0.6)
    pins["VDD"] = Rect(MET3, 5.5, edge, 7.5, edge + 2.0)
    pins["VSS"] = Rect(MET3, 9.0, edge, 11.0, edge + 2.0)
    for rect in pins.values():
        cell.rect(MET3, rect.x0, rect.y0, rect.x1, rect.y1)

    # capacitor top plate to its pin, bottom plate straight down to the ground pin
    island = cap.term("VCMI")
    cell.wire(MET3, [(0.35, edge + 0.2), (0.35, island.cy), (island.cx, island.cy)])
    tab = cap.term("VSS")
    cell.rect(MET3, 9.0, edge, 11.0, tab.y0 + 0.2)

    wire_nets(cell, n, p, small, ra, xrxa, xrbn, xrxb)
    cell.merge_wells()
    for net, rect in pins.items():
        cell.pin(net, MET3, rect)
    return cell


def track(cell, y, x_from, x_to, layer=MET2):
    cell.wire(layer, [(x_from, y), (x_to, y)])


def link(cell, x, y_from, y_to):
    """A metal-3 vertical between two metal-1 bars."""
    cell.via(x, y_from, MET1, MET3)
    cell.wire(MET3, [(x, y_from), (x, y_to)])
    cell.via(x, y_to, MET1, MET3)


def cascode(cell, lower, upper, x):
    """Cascode source bar to the drain bar of the sink beside it, along a metal-3 link."""
    source_y, drain_y = bar_y(upper, "s"), bar_y(lower, "d")
    cell.rect(MET1, upper.x_hi, source_y - 0.225, x + 0.16, source_y + 0.225)
    cell.rect(MET1, x - 0.16, drain_y - 0.225, lower.x_lo, drain_y + 0.225)
    link(cell, x, source_y, drain_y)


def diode(cell, placed):
    """Drain bar to the gate pad at its corner."""
    x = placed.x_hi
    cell.rect(MET1, x - 0.2, bar_y(placed, "g") - 0.15, x + 0.5, bar_y(placed, "d") + 0.225)


def wire_nets(cell, n, p, small, ra, xrxa, xrbn, xrxb):
    edge_y = 0.3
    vbn_y, vbnc_y, vbpc_y, ibias_y, low_y, q_y = 11.75, 12.5, 13.25, 14.0, 14.75, 15.3
    pin_x = dict(VCM=3.9, IBIAS=58.2, VBN=59.6, VBNC=61.0, VBP=62.4, VBPC=63.8)

    # nmos cascodes to their sinks
    cascode(cell, n["xm3r"], n["xm3cr"], 21.6)
    cascode(cell, n["xmnr"], n["xmncr"], 29.48)
    cascode(cell, n["xmnq"], n["xmnqc"], 37.36)

    # ot: both pair sources, then up beside xmot to its drain
    ot_x = 46.6
    source_y = bar_y(n["xmoa"], "s")
    cell.rect(MET1, ot_x - 0.16, source_y - 0.225, n["xmob"].x_lo, source_y + 0.225)
    cell.rect(MET1, n["xmot"].x_hi, bar_y(n["xmot"], "d") - 0.225, ot_x + 0.16, bar_y(n["xmot"], "d") + 0.225)
    link(cell, ot_x, source_y, bar_y(n["xmot"], "d"))

    # pmos cascode links, pr low at the drain-bar level so that it clears p3
    for sink, cascode_device, x_low, x_high in (("xmpd", "xmpdc", 24.0, 20.4),
                                                 ("xmp3", "xmp3c", 27.5, 34.7)):
        top = bar_y(p[cascode_device], "s")
        cell.via(x_low, bar_y(p[sink], "d"), MET1, MET3)
        cell.wire(MET3, [(x_low, bar_y(p[sink], "d")), (x_low, top), (x_high, top)])
        cell.via(x_high, top, MET1, MET3)
    pr_low, pr_x = 31.1, 38.0
    cell.via(pr_low, bar_y(p["xm1r"], "d"), MET1, MET3)
    cell.wire(MET3, [(pr_low, bar_y(p["xm1r"], "d")), (pr_x, bar_y(p["xm1r"], "d")),
                     (pr_x, bar_y(p["xm1rc"], "s"))])
    cell.via(pr_x, bar_y(p["xm1rc"], "s"), MET1, MET3)

    # pa: the two drains joined, one link up to a metal-2 run over both cascode sources
    drain_y = bar_y(p["xma_a"], "d")
    cell.rect(MET1, p["xma_a"].x_hi, drain_y - 0.225, p["xma_b"].x_lo, drain_y + 0.225)
    pa_x, pa_y = 49.0, bar_y(p["xmac_a"], "s")
    cell.via(pa_x, drain_y, MET1, MET3)
    cell.wire(MET3, [(pa_x, drain_y), (pa_x, pa_y)])
    cell.via(pa_x, pa_y, MET2, MET3)
    for x in (42.9, 61.0):
        cell.via(x, pa_y, MET1, MET2)
    track(cell, pa_y, 42.9, 61.0)

    # diode-connected devices
    for placed in (small["xm2r"], small["xmq"], small["xmod"]):
        diode(cell, placed)

    # VBN
    for x, y in ((26.6, bar_y(n["xm3r"], "g")), (27.85, bar_y(n["xmncr"], "d")),
                 (34.5, bar_y(n["xmnr"], "g")), (42.1, bar_y(n["xmnq"], "g")),
                 (47.25, bar_y(n["xmot"], "g"))):
        stub(cell, x, y, vbn_y)
    track(cell, vbn_y, 26.6, pin_x["VBN"])
    vbn_end = xrbn.term("VBN")
    cell.via(38.9, vbn_end.cy, MET1, MET3)
    cell.wire(MET3, [(38.9, vbn_end.cy), (38.9, vbn_y)])
    cell.via(38.9, vbn_y, MET2, MET3)

    # VBNC
    for name in ("xm3cr", "xmncr", "xmnqc"):
        stub(cell, gate_x(n[name]), bar_y(n[name], "g"), vbnc_y)
    stub(cell, 34.0, bar_y(p["xmp3c"], "d"), vbnc_y)
    track(cell, vbnc_y, gate_x(n["xm3cr"]), pin_x["VBNC"])
    vbnc_end = xrbn.term("VBNC")
    cell.via(55.8, vbnc_end.cy, MET1, MET3)
    cell.wire(MET3, [(55.8, vbnc_end.cy), (55.8, vbnc_y)])
    cell.via(55.8, vbnc_y, MET2, MET3)

    # VBPC: between the rows, then up to xm1rc's gate and over to xmq
    stub(cell, 35.7, bar_y(n["xmnqc"], "d"), vbpc_y)
    stub(cell, 46.3, bar_y(p["xmac_a"], "g"), vbpc_y)
    stub(cell, 57.6, bar_y(p["xmac_b"], "g"), vbpc_y)
    track(cell, vbpc_y, 35.7, pin_x["VBPC"])
    vbpc_x, vbpc_top = 40.0, bar_y(small["xmq"], "g")
    cell.via(vbpc_x, vbpc_y, MET2, MET3)
    cell.wire(MET3, [(vbpc_x, vbpc_y), (vbpc_x, vbpc_top)])
    cell.via(vbpc_x, bar_y(p["xm1rc"], "g"), MET1, MET3)
    cell.via(vbpc_x, vbpc_top, MET2, MET3)
    cell.via(11.6, vbpc_top, MET1, MET2)
    track(cell, vbpc_top, 11.6, vbpc_x)

    # IBIAS
    stub(cell, 20.9, bar_y(p["xmpdc"], "d"), ibias_y)
    for name in ("xmpd", "xmp3", "xm1r"):
        stub(cell, p[name].x_hi + 1.17, bar_y(p[name], "g"), ibias_y)
    track(cell, ibias_y, 20.9, pin_x["IBIAS"])

    # grounded cascode gates, down to the nmos bulk bar and up to the string dummies
    stub(cell, 22.5, bar_y(p["xmpdc"], "g"), low_y)
    stub(cell, 36.7, bar_y(p["xmp3c"], "g"), low_y)
    track(cell, low_y, 22.5, 36.7)
    vss_x, dummy_y = 25.9, 36.5
    cell.via(vss_x, bar_y(n["xm3r"], "b"), MET1, MET3)
    cell.wire(MET3, [(vss_x, bar_y(n["xm3r"], "b")), (vss_x, dummy_y)])
    cell.via(vss_x, low_y, MET2, MET3)
    cell.via(vss_x, dummy_y, MET2, MET3)
    dummy_x = (3.7, 61.0)
    track(cell, dummy_y, *dummy_x)
    for unit, x in zip((ra[0], ra[-1]), dummy_x):
        lower, upper = unit.term("VSS", 1), unit.term("VSS", 0)
        low, high = lower.y0 + 1.0, upper.y0 + 0.35
        cell.via(x, low, MET1, MET2)
        cell.via(x, high, MET1, MET2)
        cell.wire(MET2, [(x, low), (x, high)])

    # nmos bulk bar into the capacitor's bottom plate
    bulk_y = bar_y(n["xm3cr"], "b")
    cell.rect(MET1, 16.0 - 0.16, bulk_y - 0.175, n["xm3cr"].x_lo - 0.5, bulk_y + 0.175)
    cell.via(16.0, bulk_y, MET1, MET3)

    # XR: xm1rc's drain and xmoa's gate between the rows, a riser to the run above the pmos row
    stub(cell, 38.4, bar_y(p["xm1rc"], "d"), low_y)
    stub(cell, 50.3, bar_y(n["xmoa"], "g"), low_y)
    track(cell, low_y, 38.4, 50.3)
    xr_x, xr_y = 44.0, 30.0
    cell.via(xr_x, low_y, MET2, MET3)
    cell.wire(MET3, [(xr_x, low_y), (xr_x, xr_y)])
    cell.via(xr_x, xr_y, MET2, MET3)
    xr_left = 2.945
    track(cell, xr_y, xr_left, xr_x)
    xr_end = xrxa.term("XR")
    cell.via(33.4, xr_end.cy, MET1, MET3)
    cell.wire(MET3, [(33.4, xr_end.cy), (33.4, xr_y)])
    cell.via(33.4, xr_y, MET2, MET3)
    # left column: xm2r's source and well, xrxb's XR end
    xm2r_source = bar_y(small["xm2r"], "s") + 0.225
    top_end = xrxb.term("XR")
    link(cell, xr_left, xm2r_source, top_end.cy)
    cell.via(xr_left, xr_y, MET2, MET3)

    # Q: both cascode drains and xmob's gate between the rows, a riser to xra1
    stub(cell, 42.9, bar_y(p["xmac_a"], "d"), q_y)
    stub(cell, 60.5, bar_y(p["xmac_b"], "d"), q_y)
    stub(cell, 51.3, bar_y(n["xmob"], "g"), q_y)
    track(cell, q_y, 42.9, 60.5)
    q_x, q_top = 54.7, ra[7].term("Q").y0 + 1.0
    cell.via(q_x, q_y, MET2, MET3)
    cell.wire(MET3, [(q_x, q_y), (q_x, q_top)])
    cell.via(q_x, q_top, MET1, MET3)

    # od: xmob's drain over the pmos row to the xmod and xmoo gates
    od_x, od_y = 53.6, bar_y(small["xmod"], "g")
    cell.via(od_x, bar_y(n["xmob"], "d"), MET1, MET3)
    cell.wire(MET3, [(od_x, bar_y(n["xmob"], "d")), (od_x, od_y)])
    cell.via(od_x, od_y, MET2, MET3)
    cell.via(14.9, od_y, MET1, MET2)
    track(cell, od_y, 14.9, od_x)

    # VBP: xmoo's drain, xmoa's drain and the xma gates on one run, down to the pin
    vbp_y = bar_y(small["xmoo"], "d")
    cell.via(16.6, vbp_y, MET1, MET2)
    for x, y in ((48.2, bar_y(n["xmoa"], "d")), (52.2, bar_y(p["xma_a"], "g"))):
        cell.via(x, y, MET1, MET3)
        cell.wire(MET3, [(x, y), (x, vbp_y)])
        cell.via(x, vbp_y, MET2, MET3)
    track(cell, vbp_y, 16.6, pin_x["VBP"])
    cell.via(pin_x["VBP"], vbp_y, MET2, MET3)
    cell.wire(MET3, [(pin_x["VBP"], vbp_y), (pin_x["VBP"], edge_y)])

    # bias pins straight down from their tracks
    for net, y in (("IBIAS", ibias_y), ("VBN", vbn_y), ("VBNC", vbnc_y), ("VBPC", vbpc_y)):
        cell.via(pin_x[net], y, MET2, MET3)
        cell.wire(MET3, [(pin_x[net], y), (pin_x[net], edge_y)])

    # VCMI: capacitor island along the bottom to xm3cr's drain, then over the capacitor to xm2r
    island = (2.6, 2.05)
    vcmi_x, vcmi_top = 19.97, 20.8
    cell.via(*island, MET2, MET3)
    track(cell, island[1], island[0], vcmi_x)
    cell.via(vcmi_x, island[1], MET2, MET3)
    cell.wire(MET3, [(vcmi_x, island[1]), (vcmi_x, vcmi_top)])
    cell.via(vcmi_x, bar_y(n["xm3cr"], "d"), MET1, MET3)
    cell.via(vcmi_x, vcmi_top, MET2, MET3)
    gate_pad = bar_y(small["xm2r"], "g")
    cell.wire(MET2, [(vcmi_x, vcmi_top), (7.1, vcmi_top), (7.1, gate_pad)])
    cell.via(7.1, gate_pad, MET1, MET2)

    # VCM: divider end and string end, down the left edge in metal 2 clear of the capacitor
    vcm_x, vcm_edge = 1.45, 1.0
    vcm_end = xrxa.term("VCM")
    vcm_low, string_y = 28.5, 41.95
    cell.via(vcm_x, vcm_end.cy, MET1, MET3)
    cell.wire(MET3, [(vcm_x, vcm_end.cy), (vcm_x, vcm_low)])
    cell.via(vcm_x, string_y, MET2, MET3)
    cell.via(8.5, string_y, MET1, MET2)
    track(cell, string_y, vcm_x, 8.5)
    cell.via(vcm_x, vcm_low, MET2, MET3)
    # as wide as the via pad, so that the corner leaves no notch
    cell.wire(MET2, [(vcm_x, vcm_low), (vcm_edge, vcm_low)], 0.4)
    cell.wire(MET2, [(vcm_edge, vcm_low), (vcm_edge, 0.4), (pin_x["VCM"], 0.4)])
    cell.via(pin_x["VCM"], 0.4, MET2, MET3)

    # VDD: pin along the bottom in metal 2, a riser beside the capacitor to both pmos bulk bars
    vdd_x = 18.7
    cell.via(6.5, 1.0, MET2, MET3)
    track(cell, 1.0, 6.5, vdd_x)
    cell.via(vdd_x, 1.0, MET2, MET3)
    vdd_top = bar_y(p["xmpdc"], "b")
    cell.wire(MET3, [(vdd_x, 1.0), (vdd_x, vdd_top)])
    cell.via(vdd_x, vdd_top, MET1, MET3)
    cell.rect(MET1, vdd_x - 0.16, vdd_top - 0.175, p["xmpdc"].x_lo, vdd_top + 0.175)
    small_source = bar_y(small["xmoo"], "s")
    cell.rect(MET1, small["xmoo"].x_hi, small_source - 0.225, vdd_x + 0.16, small_source + 0.225)
    cell.via(vdd_x, small_source, MET1, MET3)
    vdd_end = xrxb.term("VDD")
    link(cell, 58.2, bar_y(p["xmac_b"], "b"), vdd_end.cy)

    # string links, alternately at the bottom and top ends
    for left, right in zip(ra[1:7], ra[2:8]):
        shared = {net for net, _ in left.terminals} & {net for net, _ in right.terminals}
        net = shared.pop()
        a, b = left.term(net), right.term(net)
        cell.rect(MET1, a.x1 - 0.5, a.y0 + 0.3, b.x0 + 0.5, a.y1 - 0.3)


def main():
    write_trial(draw(), ROOT)


if __name__ == "__main__":
    main()
