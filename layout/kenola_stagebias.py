import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import MET1, MET2, MET3, NSDM, PSDM, Rect, mim, mos, narrow_resistor, resistor, turned  # noqa: E402
from hand import Cell, trial_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "kenola_stagebias"

SOURCE_TIE = (-1.72, -0.5)
TAP_STEP = 1.69
WIDE_STEP = 2.04
# mirrored neighbours whose gate pads face each other and carry one net
PAD_STEP = 2.04

UNIT_W, UNIT_L = 5.73, 7.6
UNIT_PITCH = 7.13


def device(cell, name, kind, lvt, width, length, fingers, nets, x, y, flip_x=False, flip_y=False,
           tie=False):
    block = mos(name, kind, lvt, width, length, fingers, dict(zip("dgsb", nets)), min_bar=0.0)
    placed = cell.put(block, x, y, flip_x=flip_x, flip_y=flip_y)
    placed.drain_x = round(fingers * length + (fingers + 1) * 0.29, 3)
    placed.origin = (x, y)
    placed.flip_x = flip_x
    placed.x_lo, placed.x_hi = (x - placed.drain_x, x) if flip_x else (x, x + placed.drain_x)
    placed.width = width
    placed.flip = -1 if flip_y else 1
    placed.kind = kind
    if tie:
        y0, y1 = (y + placed.flip * v for v in SOURCE_TIE)
        cell.rect(MET1, placed.x_lo, y0, placed.x_hi, y1)
    return placed


def after(placed, step=TAP_STEP):
    return round(placed.x_hi + step, 3)


def join(cell, left, right):
    implant = PSDM if left.kind == "n" else NSDM
    x0, x1 = left.x_hi + 0.8, right.x_lo - 0.8
    y0, y1 = (left.origin[1] + left.flip * v for v in (-1.875, min(left.width, right.width) + 0.125))
    cell.rect(implant, x0, y0, x1, y1)
    bulk = bar_y(left, "b")
    cell.rect(MET1, x0 - 0.2, bulk - 0.175, x1 + 0.2, bulk + 0.175)


def gate_x(placed):
    return round(placed.x_lo - 0.505 if placed.flip_x else placed.x_hi + 0.505, 3)


def bar_y(placed, which):
    local = {"d": placed.width + 0.925, "g": placed.width + 0.32, "s": -0.725, "b": -1.545}[which]
    return round(placed.origin[1] + placed.flip * local, 3)


def stub(cell, x, y_from, y_to, low=MET1, high=MET2):
    cell.wire(low, [(x, y_from), (x, y_to)])
    cell.via(x, y_to, low, high)


def riser(cell, x, y_from, y_to, low=MET2):
    """A metal-3 vertical from a bar (via stack from metal 1) to a metal-2 track."""
    cell.via(x, y_from, MET1, MET3)
    cell.wire(MET3, [(x, y_from), (x, y_to)])
    cell.via(x, y_to, low, MET3)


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

    cell.merge_wells()
    cell._pins = pins
    cell.parts = dict(n=n, p=p, small=small, ra=ra, cap=cap, xrxa=xrxa, xrbn=xrbn, xrxb=xrxb)
    return cell


def main():
    cell = draw()
    for net, rect in cell._pins.items():
        cell.pin(net, MET3, rect)
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    cell.write(str(out / f"{NAME}.gds"))
    (out / f"{NAME}.toml").write_text(trial_config(NAME, f"cells/{NAME}.spice", f"build/layout/{NAME}.gds"))
    x0, y0, x1, y1 = cell.bbox()
    print(f"{NAME}: outline ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}), {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"area {cell.area():.1f} um2")


if __name__ == "__main__":
    main()
