import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import (MET1, MET2, MET3, MET4, Rect, li_straps, mim, mos, resistor, stack,  # noqa: E402
                  tight_well)
from hand import Cell, write_trial  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SIDES = {
    -1: {"X": "XP", "Y": "YP", "OUT": "OUTP", "IN": "INP", "S1": "s1p", "D": "DP", "K": "KP",
         "KR": "KRP", "S3": "s3p", "Z": "zp", "RB": "rbp", "RA1": "rap1", "RA2": "rap2"},
    1: {"X": "XN", "Y": "YN", "OUT": "OUTN", "IN": "INN", "S1": "s1n", "D": "DN", "K": "KN",
        "KR": "KRN", "S3": "s3n", "Z": "zn", "RB": "rbn", "RA1": "ran1", "RA2": "ran2"},
}

# string units, centre outwards: (top, bottom) net keys of each slot; the unit in slot 2 has both
# ends on X, a shorted dummy that keeps the string's pitch, so the trim group is two units
STRING = [("RB", "XC"), ("RB", "X"), ("X", "X"), ("RA2", "X"), ("RA2", "X"), ("RA2", "RA1"),
          ("OUT", "RA1"), ("VSS", "VSS")]
UNIT_W, UNIT_L = 5.73, 7.6
UNIT_PITCH = 7.13

# band heights
Y_ISLAND = 1.0
Y_YBAR = 26.8
Y_BUS = 27.6
Y_STRING = 36.0
Y_TOP = 44.3


def on_grid(value):
    # centres on a 10 nm grid keep both edges of a cut or wire on the 5 nm grid
    return round(value / 0.01) * 0.01


def extent(block):
    every = block.shapes + [r for _, r in block.nwells]
    return (min(s.x0 for s in every), min(s.y0 for s in every),
            max(s.x1 for s in every), max(s.y1 for s in every))


def pmos(name, lvt, w_total, length, fingers, nets, **options):
    return mos(name, "p", lvt, w_total / fingers, length, fingers, nets, **options)


def nmos(name, w_total, length, fingers, nets, **options):
    return mos(name, "n", True, w_total / fingers, length, fingers, nets, **options)


class Half:
    """One half of the amplifier, drawn in u, the distance from the axis (x = sign * u)."""

    def __init__(self, cell, sign):
        self.cell = cell
        self.sign = sign
        self.net = dict(SIDES[sign], XC="XC", VSS="VSS", VDD="VDD")
        self.suffix = "p" if sign < 0 else "n"

    def x(self, u):
        return self.sign * u

    def put(self, block, inner, bottom, outward=False, flip_y=False):
        """Block with its edge nearest the axis at u = inner and its lowest edge at y = bottom."""
        x0, y0, x1, y1 = extent(block)
        flip_x = outward if self.sign < 0 else not outward
        origin_u = inner - x0 if outward else inner + x1
        origin_y = bottom + y1 if flip_y else bottom - y0
        return self.cell.put(block, self.x(origin_u), origin_y, flip_x=flip_x, flip_y=flip_y)

    def span(self, rect):
        """Inner and outer u of an absolute rect."""
        return tuple(sorted((self.sign * rect.x0, self.sign * rect.x1)))

    def wire(self, layer, points, width=None):
        self.cell.wire(layer, [(self.x(on_grid(u)), on_grid(y)) for u, y in points], width)

    def via(self, u, y, low, high):
        self.cell.via(self.x(on_grid(u)), on_grid(y), low, high)

    def rect(self, layer, u0, y0, u1, y1):
        return self.cell.rect(layer, self.x(u0), y0, self.x(u1), y1)


class Term:
    """A terminal rect seen from one half: u0 < u1 outwards, y0 < y1."""

    def __init__(self, half, rect):
        self.u0, self.u1 = half.span(rect)
        self.y0, self.y1 = rect.y0, rect.y1
        self.cu = (self.u0 + self.u1) / 2
        self.cy = (self.y0 + self.y1) / 2


def draw_half(cell, sign):
    half = Half(cell, sign)
    n = half.net
    s = half.suffix
    dev = {}

    def term(key, net, index=0):
        return Term(half, dev[key].term(net, index))

    def outer(key):
        return half.span(Rect(MET1, *dev[key].bbox))[1]

    def tie(key, net):
        source, bulk = term(key, net, 0), term(key, net, 1)
        half.rect(MET1, source.u0, min(source.y0, bulk.y0), source.u1, max(source.y1, bulk.y1))

    # follower island on X: M2 and M2c in series on one diffusion, the Y bar level with M5's gate
    m2 = stack(f"xm2{s}", True, 20, 0.35, 4, {"s": n["X"], "g": n["IN"], "m": n["D"], "k": n["K"],
                                               "d": n["Y"], "b": n["X"]})
    y_bar = next(t["rect"] for t in m2.terminals if t["net"] == n["Y"])
    dev["m2"] = half.put(m2, 0.65, Y_YBAR - y_bar.y1 + extent(m2)[1], outward=True)
    island_out = outer("m2")

    # y side: M5 next to the island, the level shift, then the Y sink; the drains on OUT and Y are
    # local interconnect to keep their straps off the neighbouring sources
    m5 = nmos(f"xm5{s}", 120, 0.15, 8, {"d": n["OUT"], "g": n["Y"], "s": "VSS", "b": "VSS"})
    li_straps(m5, "d")
    dev["m5"] = half.put(m5, island_out + 1.0, 9.0)
    m7s = nmos(f"xm7s{s}", 40, 1.0, 4, {"d": n["K"], "g": "VBN", "s": "VSS", "b": "VSS"})
    dev["m7s"] = half.put(m7s, outer("m5") + 0.5, Y_ISLAND)
    m7 = pmos(f"xm7{s}", True, 26, 0.35, 4, {"d": n["K"], "g": n["K"], "s": n["KR"], "b": n["X"]},
              min_bar=0)
    tight_well(m7)
    dev["m7"] = half.put(m7, outer("m5") + 0.5, dev["m7s"].bbox[3] + 0.6, flip_y=True)
    rk = resistor(f"xrk{s}", 0.69, 5.24, n["X"], n["KR"])
    dev["rk"] = half.put(rk, max(outer("m7"), outer("m7s")) + 0.6, 18.4, outward=True)

    m3 = nmos(f"xm3{s}", 125, 1.0, 10, {"d": n["S3"], "g": "VBN", "s": "VSS", "b": "VSS"})
    dev["m3"] = half.put(m3, outer("rk") + 2.6, Y_ISLAND)
    m3c = nmos(f"xm3c{s}", 44, 0.35, 8, {"d": n["Y"], "g": "VBNC", "s": n["S3"], "b": "VSS"})
    li_straps(li_straps(m3c, "d"), "s")
    dev["m3c"] = half.put(m3c, outer("rk") + 2.6, dev["m3"].bbox[3] + 0.3)

    # miller capacitor above M3 beside M3c, its terminals on top towards the Y bus
    cc = mim(f"xcc{s}", 7, 7, n["Y"], n["Z"])
    cc_height = extent(cc)[3] - extent(cc)[1]
    dev["cc"] = half.put(cc, outer("m3c") + 0.5, Y_BUS - 0.2 - cc_height, flip_y=True)
    # nulling resistor up beside the string's dummy end, so that its OUT end is next to the OUT bus
    rz = resistor(f"xrz{s}", 0.35, 1.5, n["OUT"], n["Z"])

    # string row
    for slot, (top, bottom) in enumerate(STRING):
        name = f"xr{s}{slot}" if top != "VSS" else f"dummy{s}"
        unit = resistor(name, UNIT_W, UNIT_L, n[top], n[bottom])
        dev[f"r{slot}"] = cell.put(unit, half.x((slot + 0.5) * UNIT_PITCH), Y_STRING)

    # supply side, drain bars of M1a and M1b level with the source bar of M1c, whose X drains are
    # local interconnect
    m1c = pmos(f"xm1c{s}", False, 270, 0.5, 16, {"d": n["X"], "g": "VBPC", "s": n["S1"], "b": "VDD"})
    li_straps(m1c, "d")
    m1b = pmos(f"xm1b{s}", True, 320, 0.5, 20, {"d": n["S1"], "g": "VBP", "s": "VDD", "b": "VDD"})
    m1a = pmos(f"xm1a{s}", False, 380.6, 0.5, 22, {"d": n["S1"], "g": "VBI", "s": "VDD", "b": "VDD"})
    m4 = pmos(f"xm4{s}", False, 67, 0.5, 4, {"d": n["OUT"], "g": "VBI", "s": "VDD", "b": "VDD"})
    li_straps(m4, "d")
    dev["m1c"] = half.put(m1c, 1.0, Y_TOP + 1.575, outward=True, flip_y=True)
    dev["m1b"] = half.put(m1b, outer("m1c") + 0.5, Y_TOP + 1.3)
    dev["m1a"] = half.put(m1a, outer("m1b") + 0.5, Y_TOP)
    dev["m4"] = half.put(m4, outer("m1a") + 0.5, Y_TOP + 1.55)
    # its OUT end under the drain of M4, where the output riser comes down beside the string's
    # dummy end
    m4_drain = half.span(dev["m4"].term(n["OUT"]))
    dev["rz"] = half.put(rz, (m4_drain[0] + m4_drain[1]) / 2 - 2.46, 33.0, outward=True)
    return half, dev


def wire_half(half, dev, lanes):
    n = half.net
    w = half.wire
    v = half.via

    def outer(key):
        return half.span(Rect(MET1, *dev[key].bbox))[1]

    lanes = dict(lanes, VBN_drop=outer("rk") + 0.6, VBNC_drop=outer("rk") + 1.8,
                 VSS_trunk=outer("m4") + 0.9)

    def term(key, net, index=0):
        return Term(half, dev[key].term(net, index))

    def tie(key, net):
        source, bulk = term(key, net, 0), term(key, net, 1)
        half.rect(MET1, source.u0, min(source.y0, bulk.y0), source.u1, max(source.y1, bulk.y1))

    def bias_pin(u, net):
        v(u, lanes[net], MET2, MET3)
        w(MET2, [(u, lanes[net]), (u, lanes["top"] - 0.4)])
        v(u, lanes["top"] - 0.4, MET2, MET3)
        pins[net] = (MET3, (u - 0.3, lanes["top"] - 0.8, u + 0.3, lanes["top"]))

    pins = {}

    # plate B straight down to the bottom edge
    gate = term("m2", n["IN"])
    u_in = gate.u1 - 0.33
    v(u_in, gate.cy, MET1, MET4)
    half.rect(MET4, u_in - 0.25, 0.0, u_in + 0.25, gate.cy + 0.25)
    pins[n["IN"]] = (MET4, (u_in - 0.25, 0.0, u_in + 0.25, 1.0))

    # Y: M2c drain to the M5 gate in metal 1, then up to the metal-3 bus
    y_drain = term("m2", n["Y"])
    m5_gate = term("m5", n["Y"])
    half.rect(MET1, y_drain.u1 - 0.3, y_drain.y1 - 0.5, m5_gate.u1, y_drain.y1)
    u_y = m5_gate.u1 - 0.4
    y_bus = lanes["Y"]
    v(u_y, y_drain.y1 - 0.25, MET1, MET3)
    w(MET3, [(u_y, y_drain.y1 - 0.25), (u_y, y_bus)])
    m3c_drain = term("m3c", n["Y"])
    u_y3 = m3c_drain.u0 + 1.0
    v(u_y3, m3c_drain.cy, MET1, MET3)
    w(MET3, [(u_y3, m3c_drain.cy), (u_y3, y_bus)])
    cc_top = term("cc", n["Y"])
    w(MET3, [(cc_top.cu, cc_top.y1), (cc_top.cu, y_bus)])
    w(MET3, [(u_y, y_bus), (cc_top.cu, y_bus)])

    # K: M2c gate across to the level-shift diode and its sink
    k_pad = term("m2", n["K"])
    m7_drain, m7s_drain = term("m7", n["K"], 1), term("m7s", n["K"])
    m7_gate = term("m7", n["K"], 0)
    half.rect(MET1, m7_drain.u0, m7s_drain.y0, m7_drain.u1, m7_drain.y1)
    u_k = k_pad.u1 - 0.5
    u_k2 = m7_drain.u0 + 1.2
    u_k3 = m7_gate.u0 + 0.5
    v(u_k, k_pad.cy, MET1, MET2)
    v(u_k2, m7_drain.cy - 0.3, MET1, MET2)
    v(u_k3, m7_gate.cy, MET1, MET2)
    w(MET2, [(u_k, k_pad.cy), (u_k2, k_pad.cy), (u_k2, m7_drain.cy - 0.3)])
    w(MET2, [(u_k3, m7_gate.cy), (u_k2, m7_gate.cy)])

    # RK from the string's X to the source of M7; the well tap of M7 on X
    rk_x, rk_kr = term("rk", n["X"]), term("rk", n["KR"])
    m7_source, m7_bulk = term("m7", n["KR"]), term("m7", n["X"])
    string_x = term("r1", n["X"])
    y_xbridge = string_x.cy
    u_rkx = rk_x.u1 - 0.5
    v(u_rkx, rk_x.cy, MET1, MET2)
    v(u_rkx, y_xbridge, MET1, MET2)
    w(MET2, [(u_rkx, rk_x.cy), (u_rkx, y_xbridge)])
    u_kr = rk_kr.u1 - 0.4
    u_kr2 = m7_source.u1 - 0.4
    v(u_kr, rk_kr.cy, MET1, MET2)
    v(u_kr, m7_source.cy, MET2, MET3)
    v(u_kr2, m7_source.cy, MET1, MET3)
    w(MET2, [(u_kr, rk_kr.cy), (u_kr, m7_source.cy)])
    w(MET3, [(u_kr, m7_source.cy), (u_kr2, m7_source.cy)])
    u_m7x = m7_bulk.u1 - 0.6
    v(u_m7x, m7_bulk.cy, MET1, MET2)
    v(u_m7x, y_xbridge, MET1, MET2)
    w(MET2, [(u_m7x, m7_bulk.cy), (u_m7x, y_xbridge)])

    # Y sink: M3 drain up to the M3c source over the M3c tap
    m3_drain, m3c_source = term("m3", n["S3"]), term("m3c", n["S3"])
    for u in (m3c_source.u0 + 0.5, m3c_source.u1 - 0.5):
        v(u, m3_drain.cy, MET1, MET2)
        v(u, m3c_source.cy, MET1, MET2)
        w(MET2, [(u, m3_drain.cy), (u, m3c_source.cy)])

    # ground: NMOS sources and taps, down to the bottom bus
    for key in ("m5", "m7s", "m3"):
        tie(key, "VSS")
    for key in ("m7s", "m3"):
        bulk = term(key, "VSS", 1)
        for u in (bulk.u0 + 0.6, bulk.cu, bulk.u1 - 0.6):
            v(u, bulk.cy, MET1, MET3)
    m5_bulk = term("m5", "VSS", 1)
    for u in (m5_bulk.u0 + 0.8, m5_bulk.u1 - 0.8):
        v(u, m5_bulk.cy, MET1, MET2)
        v(u, 1.0, MET2, MET3)
        w(MET2, [(u, m5_bulk.cy), (u, 1.0)], 0.4)
    m3c_bulk = term("m3c", "VSS")
    u_g = m3c_bulk.u1 - 0.4
    v(u_g, m3c_bulk.cy, MET1, MET2)
    v(u_g, 1.0, MET2, MET3)
    w(MET2, [(u_g, m3c_bulk.cy), (u_g, 1.0)], 0.4)

    # Miller capacitor bottom plate to the nulling resistor, which ends on OUT
    cc_bottom = term("cc", n["Z"])
    rz_z, rz_out = term("rz", n["Z"]), term("rz", n["OUT"])
    u_z, u_tab = rz_z.u1 - 0.5, cc_bottom.u1 - 0.5
    v(u_tab, cc_bottom.cy, MET2, MET3)
    v(u_z, rz_z.cy, MET1, MET2)
    w(MET2, [(u_z, rz_z.cy), (u_z, cc_bottom.cy), (u_tab, cc_bottom.cy)])

    # string bridges in metal 1
    def bridge(a, b, net, index):
        ta, tb = term(f"r{a}", net, index), term(f"r{b}", net, index)
        half.rect(MET1, ta.u1 - 0.1, ta.y0, tb.u0 + 0.1, ta.y1)
    bridge(0, 1, n["RB"], 0)
    bridge(1, 2, n["X"], 0)
    for slot in (2, 3):
        a = term(f"r{slot}", n["X"], 1 if slot == 2 else 0)
        b = term(f"r{slot + 1}", n["X"], 0)
        half.rect(MET1, a.u1 - 0.1, b.y0, b.u0 + 0.1, b.y1)
    for slot in (3, 4):
        bridge(slot, slot + 1, n["RA2"], 0)
    bridge(5, 6, n["RA1"], 0)

    # the shorted dummy's top end down to its bottom end in metal 2
    top, bottom = term("r2", n["X"], 0), term("r2", n["X"], 1)
    if top.cy < bottom.cy:
        top, bottom = bottom, top
    v(top.cu, top.cy, MET1, MET2)
    v(top.cu, bottom.cy, MET1, MET2)
    w(MET2, [(top.cu, top.cy), (top.cu, bottom.cy)])
    centre = term("r0", "XC")
    if half.sign < 0:
        half.rect(MET1, -centre.u0 - 0.1, centre.y0, centre.u0 + 0.1, centre.y1)

    # OUT: M5 drain, the string end, the nulling resistor and M4, on one metal-3 bus
    out_bus = lanes["OUT"]
    m5_drain = term("m5", n["OUT"])
    u_o1 = m5_drain.cu
    v(u_o1, m5_drain.cy, MET1, MET2)
    v(u_o1, out_bus, MET2, MET3)
    w(MET2, [(u_o1, m5_drain.cy), (u_o1, out_bus)])
    string_out = term("r6", n["OUT"])
    v(string_out.cu, string_out.cy, MET1, MET3)
    w(MET3, [(string_out.cu, string_out.cy), (string_out.cu, out_bus)])
    m4_drain = term("m4", n["OUT"])
    u_o3 = m4_drain.cu
    v(u_o3, rz_out.cy, MET1, MET2)
    w(MET2, [(u_o3, rz_out.cy), (u_o3, out_bus)])
    w(MET3, [(u_o1, out_bus), (u_o3, out_bus)])
    # the riser to the pin is metal 4, because it passes over the supply straps of M4
    v(u_o3, out_bus, MET2, MET4)
    v(u_o3, m4_drain.cy, MET1, MET4)
    w(MET4, [(u_o3, out_bus), (u_o3, lanes["top"] - 0.4)])
    v(u_o3, lanes["top"] - 0.4, MET3, MET4)
    pins[n["OUT"]] = (MET3, (u_o3 - 0.3, lanes["top"] - 0.8, u_o3 + 0.3, lanes["top"]))

    # X: M1c drain down across the string to the island
    m1c_drain = term("m1c", n["X"])
    u_x = lanes["X"]
    x_island = term("m2", n["X"])
    y_jog = lanes["X_jog"]
    u_x2 = x_island.cu
    v(u_x, m1c_drain.cy, MET1, MET2)
    v(u_x, y_xbridge, MET1, MET2)
    w(MET2, [(u_x, m1c_drain.cy), (u_x, y_jog), (u_x2, y_jog), (u_x2, x_island.cy)], 0.4)

    # S1: drains of M1a and M1b to the source of M1c
    m1c_source = term("m1c", n["S1"])
    m1a_drain = term("m1a", n["S1"])
    half.rect(MET1, m1c_source.u1 - 0.2, m1c_source.y0, m1a_drain.u0 + 0.2, m1c_source.y1)
    m1b_drain = term("m1b", n["S1"])
    half.rect(MET1, m1b_drain.u1 - 0.2, m1b_drain.y0, m1a_drain.u0 + 0.2, m1b_drain.y1)

    # supply: sources tied to taps, straps from the vdd bus
    for key in ("m1b", "m1a", "m4"):
        tie(key, "VDD")
    straps = {"m1b": (21.5, 25.5, 29.0), "m1a": (42.0, 46.5, 51.0, 54.5), "m4": (term("m4", "VDD").u1 - 0.5,)}
    for key, us in straps.items():
        source = term(key, "VDD")
        for u in us:
            v(u, source.cy, MET1, MET2)
            v(u, lanes["VDD"], MET2, MET3)
            w(MET2, [(u, source.cy), (u, lanes["VDD"])], 0.6)
    m1c_bulk = term("m1c", "VDD")
    for u in (m1c_bulk.u0 + 1.0, m1c_bulk.u1 - 3.0):
        v(u, m1c_bulk.cy, MET1, MET2)
        v(u, lanes["VDD"], MET2, MET3)
        w(MET2, [(u, m1c_bulk.cy), (u, lanes["VDD"])], 0.4)

    # gate biases of the supply side up to their buses
    for key, net in (("m1c", "VBPC"), ("m1b", "VBP"), ("m1a", "VBI"), ("m4", "VBI")):
        pad = term(key, net)
        u = pad.cu + 0.3
        v(u, pad.cy, MET1, MET2)
        v(u, lanes[net], MET2, MET3)
        w(MET2, [(u, pad.cy), (u, lanes[net])])
        if half.sign < 0 and key != "m4":
            bias_pin(u, net)

    # sink biases down from their buses
    if half.sign < 0:
        bias_pin(lanes["VBN_drop"], "VBN")
        bias_pin(lanes["VBNC_drop"], "VBNC")
    m3_gate, m7s_gate, m3c_gate = term("m3", "VBN"), term("m3c", "VBNC"), None
    m3c_gate = term("m3c", "VBNC")
    m7s_gate = term("m7s", "VBN")
    u_vbn, u_vbnc = lanes["VBN_drop"], lanes["VBNC_drop"]
    v(u_vbn, lanes["VBN"], MET2, MET3)
    v(u_vbnc, lanes["VBNC"], MET2, MET3)
    w(MET2, [(u_vbn, lanes["VBN"]), (u_vbn, m7s_gate.cy)])
    w(MET2, [(u_vbnc, lanes["VBNC"]), (u_vbnc, m3c_gate.cy), (m3c_gate.cu + 0.3, m3c_gate.cy)])
    v(m3c_gate.cu + 0.3, m3c_gate.cy, MET1, MET2)
    w(MET2, [(u_vbn, m3_gate.cy), (m3_gate.cu + 0.3, m3_gate.cy)])
    v(m3_gate.cu + 0.3, m3_gate.cy, MET1, MET2)
    v(u_vbn, m7s_gate.cy, MET2, MET3)
    v(m7s_gate.cu + 0.3, m7s_gate.cy, MET1, MET3)
    w(MET3, [(u_vbn, m7s_gate.cy), (m7s_gate.cu + 0.3, m7s_gate.cy)])

    # ground: dummy ends out to the outer trunk, which joins the bottom and top buses
    u_trunk = lanes["VSS_trunk"]
    for index in (0, 1):
        end = term("r7", "VSS", index)
        half.rect(MET1, end.u0 + 0.5, end.cy - 0.3, u_trunk + 0.3, end.cy + 0.3)
        v(u_trunk, end.cy, MET1, MET2)
    w(MET2, [(u_trunk, 1.0), (u_trunk, lanes["VSS"])], 0.6)
    v(u_trunk, 1.0, MET2, MET3)
    v(u_trunk, lanes["VSS"], MET2, MET3)
    return pins


def draw():
    cell = Cell("kenola_amp")
    halves = {sign: draw_half(cell, sign) for sign in (-1, 1)}

    # string-centre capacitor over the middle of the supply side; its metal-3 plate is on VSS
    side = 26.0
    mim_bottom = Y_TOP + 0.3
    cxc = mim("xcxc", side, side, "XC", "VSS")
    cap = cell.put(cxc, -side / 2, mim_bottom + 1.8)
    cap_top = mim_bottom + 1.8 + side + 0.3

    # buses above the capacitor, lowest first
    lanes = {"Y": Y_BUS, "OUT": 43.3, "X": 14.5, "X_jog": 28.7}
    # metal 3 keeps 1.34 um from the capm edge
    y = cap_top + 1.6
    lanes["VSS"] = y
    y += 0.3
    for net in ("VBPC", "VBP", "VBI", "VBN", "VBNC"):
        y += 0.9
        lanes[net] = y
    lanes["VDD"] = y + 1.7
    lanes["top"] = lanes["VDD"] + 2.4

    pins = {}
    for sign, (half, dev) in halves.items():
        for net, (layer, (u0, y0, u1, y1)) in wire_half(half, dev, lanes).items():
            pins[net] = (layer, Rect(layer, sign * u0, y0, sign * u1, y1))

    x0, _, x1, _ = cell.bbox()
    edge = max(-x0, x1)
    for net, width in (("VSS", 0.8), ("VBPC", 0.4), ("VBP", 0.4), ("VBI", 0.4), ("VBN", 0.4),
                       ("VBNC", 0.4), ("VDD", 2.0)):
        cell.wire(MET3, [(-edge, lanes[net]), (edge, lanes[net])], width)

    # string centre up to the capacitor's top plate
    island = cap.term("XC")
    centre_y = Term(halves[-1][0], halves[-1][1]["r0"].term("XC")).cy
    centre_y, island_x, island_y = on_grid(centre_y), on_grid(island.cx), on_grid(island.cy)
    cell.via(0.0, centre_y, MET1, MET2)
    cell.via(island_x, island_y, MET2, MET3)
    cell.wire(MET2, [(0.0, centre_y), (0.0, island_y), (island_x, island_y)])
    cell.wire(MET4, [(0.0, mim_bottom + 1.8 + side - 1.0), (0.0, lanes["top"])], 0.8)
    pins["XC"] = (MET4, Rect(MET4, -0.4, lanes["top"] - 0.8, 0.4, lanes["top"]))

    # capacitor plate to the ground bus
    tab = cap.term("VSS")
    tab_y = on_grid(tab.cy)
    for x in (tab.x0 + 4.0, tab.x0 + 6.0):
        cell.via(x, tab_y, MET2, MET3)
        cell.via(x, lanes["VSS"], MET2, MET3)
        cell.wire(MET2, [(x, tab_y), (x, lanes["VSS"])], 0.6)

    # supply pins on the top edge; the ground pin rises from its bus in metal 2
    top = lanes["top"]
    x_vss = tab.x0 + 5.0
    cell.wire(MET2, [(x_vss, lanes["VSS"]), (x_vss, top - 0.4)], 2.0)
    for x in (x_vss - 0.6, x_vss, x_vss + 0.6):
        cell.via(x, top - 0.4, MET2, MET3)
    pins["VSS"] = (MET3, Rect(MET3, x_vss - 1.0, top - 0.8, x_vss + 1.0, top))
    pins["VDD"] = (MET3, Rect(MET3, -47.5, lanes["VDD"], -45.5, top))

    # bottom ground bus, clear of the plate-B pins
    cell.wire(MET3, [(-edge, 1.0), (-15.5, 1.0)], 2.0)
    cell.wire(MET3, [(15.5, 1.0), (edge, 1.0)], 2.0)

    cell.merge_wells()
    for net, (layer, rect) in pins.items():
        cell.rect(layer, rect.x0, rect.y0, rect.x1, rect.y1)
        cell.pin(net, layer, rect)
    for x in (-edge + 2.0, edge - 4.0):
        cell.pin("VSS", MET3, Rect(MET3, x, 0.0, x + 2.0, 2.0))
    return cell


def main():
    write_trial(draw(), ROOT)


if __name__ == "__main__":
    main()
