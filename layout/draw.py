import math

GRID = 0.005

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
METALS = [LI, MET1, MET2, MET3, MET4]


def snap(value):
    return round(value / GRID) * GRID


class Rect:
    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    def moved(self, dx, dy, flip_x=False, flip_y=False):
        x0, x1, y0, y1 = self.x0, self.x1, self.y0, self.y1
        if flip_x:
            x0, x1 = -x1, -x0
        if flip_y:
            y0, y1 = -y1, -y0
        return Rect(self.layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


def array_along(start, stop, size, space, margin):
    """Lower edges of as many cuts of `size` as fit in [start, stop] with `margin` at both ends."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + k * snap(size + space) for k in range(count)]


class Block:
    """Shapes in local coordinates and the terminals that the wiring of a cell reaches."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.terminals = []
        self.nwells = []

    def rect(self, layer, x0, y0, x1, y1):
        shape = Rect(layer, x0, y0, x1, y1)
        self.shapes.append(shape)
        return shape

    def terminal(self, net, shape, lanes=None):
        # lanes: x range in which a via may land, default the whole shape
        self.terminals.append({"net": net, "rect": shape, "lanes": lanes or (shape.x0, shape.x1)})

    def bbox(self):
        xs = [s.x0 for s in self.shapes] + [s.x1 for s in self.shapes]
        ys = [s.y0 for s in self.shapes] + [s.y1 for s in self.shapes]
        return min(xs), min(ys), max(xs), max(ys)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin_x, margin_y):
        for cx in array_along(x0, x1, size, space, margin_x):
            for cy in array_along(y0, y1, size, space, margin_y):
                self.rect(layer, cx, cy, cx + size, cy + size)


# cut sizes, spacings and the metal enclosures used everywhere below
CUT = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}


def via_stack(block, x, y, low, high, bottom_pad=True):
    """Single cuts at (x, y) from metal `low` up to metal `high` with legal landing pads."""
    order = [LI, MET1, MET2, MET3, MET4]
    cuts = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}
    pads = {LI: 0.17, MET1: 0.32, MET2: 0.40, MET3: 0.50, MET4: 0.50}
    i0, i1 = order.index(low), order.index(high)
    for k in range(i0, i1 + 1):
        layer = order[k]
        half = pads[layer] / 2
        if k == i0 and not bottom_pad:
            pass
        elif layer == LI:
            block.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            block.rect(layer, x - half, y - half, x + half, y + half)
        if k < i1:
            size = CUT[cuts[layer]][0] / 2
            block.rect(cuts[layer], x - size, y - size, x + size, y + size)


def mos(name, kind, lvt, width, length, fingers, nets, min_bar=3.6, bare_drain=False):
    """A row of `fingers` gates of `width` x `length`, drawn as the kit's generator draws one.

    Sources are the even contact columns and run down to the source bar; drains run up across the
    gate bar to the drain bar. The gate bar is poly with local interconnect and ends in a metal-1
    pad on the right. The bulk tap is a strip below the source bar.

    A bare drain (one finger only) has a drain bar as long as the diffusion and no tap column on
    its side, for a node whose capacitance counts, such as a floating plate."""
    if bare_drain and fingers != 1:
        raise ValueError(f"{name}: a bare drain needs one finger")
    block = Block(name)
    sd = 0.29
    pitch = length + sd
    xd = fingers * length + (fingers + 1) * sd
    w = width
    bar_x0 = min(0.0, xd - min_bar)

    # diffusion, implant and threshold layers
    block.rect(DIFF, 0, 0, xd, w)
    block.rect(NSDM if kind == "n" else PSDM, -0.125, -0.125, xd + 0.125, w + 0.125)
    if lvt:
        block.rect(LVTN, sd - 0.18, -0.18, xd - sd + 0.18, w + 0.18)

    # gates and the gate bar
    gate_x = [sd + k * pitch for k in range(fingers)]
    for gx in gate_x:
        block.rect(POLY, gx, -0.13, gx + length, w + 0.485)
    centres = [gx + length / 2 for gx in gate_x]
    # poly contacts keep 0.235 from p diffusion
    block.rect(POLY, min(gate_x[0], centres[0] - 0.165), w + 0.155,
               max(gate_x[-1] + length, centres[-1] + 0.165), w + 0.485)
    for cx in centres:
        block.rect(LICON, cx - 0.085, w + 0.235, cx + 0.085, w + 0.405)
    block.rect(NPC, centres[0] - 0.185, w + 0.135, centres[-1] + 0.185, w + 0.505)
    pad_x0 = xd + 0.3
    block.rect(LI, centres[0] - 0.165, w + 0.235, pad_x0 + 0.31, w + 0.405)
    block.rect(MCON, pad_x0 + 0.06, w + 0.235, pad_x0 + 0.23, w + 0.405)
    gate_pad = block.rect(MET1, pad_x0, w + 0.17, pad_x0 + 1.6, w + 0.47)
    block.terminal(nets["g"], gate_pad, (pad_x0 + 0.56, pad_x0 + 1.6))

    # source and drain columns
    source_bar = block.rect(MET1, bar_x0, -0.95, xd, -0.5)
    drain_bar = block.rect(MET1, 0.0 if bare_drain else bar_x0, w + 0.7, xd, w + 1.15)
    for k in range(fingers + 1):
        cx = k * pitch + sd / 2
        block.rect(LI, cx - 0.085, 0, cx + 0.085, w)
        block.cuts(LICON, cx - 0.085, 0, cx + 0.085, w, 0.17, 0.17, 0, 0.12)
        block.cuts(MCON, cx - 0.085, 0, cx + 0.085, w, 0.17, 0.19, 0, 0.06)
        if k % 2 == 0:
            block.rect(MET1, cx - 0.13, -0.5, cx + 0.13, w)
        else:
            block.rect(MET1, cx - 0.13, 0, cx + 0.13, w + 0.7)
    block.terminal(nets["s"], source_bar)
    block.terminal(nets["d"], drain_bar)

    # bulk tap strip, and a tap column on each side of the fingers for latch-up
    tap_implant = PSDM if kind == "n" else NSDM
    tap_x0, tap_x1 = min(bar_x0, -0.71), xd + 0.71
    block.rect(TAP, tap_x0, -1.75, tap_x1, -1.34)
    block.rect(tap_implant, tap_x0 - 0.125, -1.875, tap_x1 + 0.125, -1.215)
    for cx0 in ((-0.71,) if bare_drain else (-0.71, xd + 0.3)):
        block.rect(TAP, cx0, -1.75, cx0 + 0.41, w)
        if cx0 < 0:
            block.rect(tap_implant, cx0 - 0.125, -1.875, -0.125, w + 0.125)
        else:
            block.rect(tap_implant, xd + 0.125, -1.875, cx0 + 0.535, w + 0.125)
        block.cuts(LICON, cx0, -1.34, cx0 + 0.41, w, 0.17, 0.17, 0.12, 0.12)
        block.rect(LI, cx0 + 0.04, -1.63, cx0 + 0.37, w)
    block.cuts(LICON, tap_x0, -1.63, tap_x1, -1.46, 0.17, 0.17, 0.12, 0)
    block.rect(LI, tap_x0 + 0.04, -1.63, tap_x1 - 0.04, -1.46)
    block.cuts(MCON, tap_x0 + 0.04, -1.63, tap_x1 - 0.04, -1.46, 0.17, 0.19, 0.08, 0)
    bulk_bar = block.rect(MET1, tap_x0, -1.72, tap_x1, -1.37)
    block.terminal(nets["b"], bulk_bar)

    if kind == "p":
        block.nwells.append((nets["b"], Rect(NWELL, tap_x0 - 0.35, -2.1, tap_x1 + 0.35, w + 0.5)))
    return block


def centred(span, pitch):
    """Centres at `pitch`, as many as fit in `span`, symmetric about zero."""
    count = int(math.floor(span / pitch + 1e-9)) + 1
    return [snap((k - (count - 1) / 2) * pitch) for k in range(count)]


def resistor(name, width, length, top, bottom):
    """One res_high_po unit, straight, after the kit's generator; ends on metal 1."""
    block = Block(name)
    half_w, half_l = width / 2, length / 2
    block.rect(POLY, -half_w, -half_l - 2.08, half_w, half_l + 2.08)
    block.rect(POLYRES, -half_w, -half_l, half_w, half_l)
    rpm_half = max(half_w + 0.2, 0.635)
    block.rect(RPM, -rpm_half, -half_l - 2.28, rpm_half, half_l + 2.28)
    block.rect(PSDM, -half_w - 0.11, -half_l - 2.19, half_w + 0.11, half_l + 2.19)
    block.rect(NPC, -half_w - 0.095, -half_l - 2.175, half_w + 0.095, half_l + 2.175)
    slots = centred(width - 0.69, 0.71) if width > 2 else [0.0]
    for sign, net in ((1, top), (-1, bottom)):
        y0, y1 = sorted((sign * half_l, sign * (half_l + 2.0)))
        for sx in slots:
            block.rect(LICON, sx - 0.095, y0, sx + 0.095, y1)
        ly0, ly1 = sorted((sign * (half_l - 0.08), sign * (half_l + 2.08)))
        block.rect(LI, -half_w, ly0, half_w, ly1)
        my0, my1 = sorted((sign * (half_l - 0.025), sign * (half_l + 2.02)))
        for mx in (centred(width - 0.33, 0.36) if width > 2 else [0.0]):
            block.cuts(MCON, mx - 0.085, my0, mx + 0.085, my1, 0.17, 0.19, 0, 0.04)
        if width > 2:
            end = block.rect(MET1, -half_w + 0.02, my0, half_w - 0.02, my1)
            block.terminal(net, end)
        else:
            block.rect(MET1, -0.125, my0, 0.125, my1)
            # a narrow unit gets a metal-1 ear on the right for its via
            ey = sign * (half_l + 1.0)
            lanes = (0.6, 1.85) if sign > 0 else (2.3, 3.25)
            ear = block.rect(MET1, -0.125, ey - 0.2, lanes[1] + 0.165, ey + 0.2)
            block.terminal(net, ear, lanes)
    return block


def mim(name, width, length, top, bottom):
    """One cap_mim_m3_1 with its top plate taken by via3 to metal 4 and down to a metal-3
    island below the plate; both terminals are metal-3 tabs on the lower side."""
    block = Block(name)
    block.rect(CAPM, 0, 0, width, length)
    block.cuts(VIA3, 0, 0, width, length, 0.2, 0.2, 0.35, 0.35)
    block.rect(MET4, 0.25, 0.25, width - 0.25, length - 0.25)
    block.rect(MET4, width - 0.95, -3.3, width - 0.25, 0.25)
    block.rect(MET3, -0.3, -1.8, width + 0.3, length + 0.3)
    island = block.rect(MET3, width - 1.0, -3.35, width - 0.2, -2.55)
    block.rect(VIA3, width - 0.7, -3.05, width - 0.5, -2.85)
    block.terminal(top, island)
    tab = block.rect(MET3, -0.3, -1.8, width - 1.3, -0.6)
    block.terminal(bottom, tab)
    return block


def turned(block):
    """The block mirrored about the line y = x, so that a vertical unit lies along x."""
    out = Block(block.name)
    out.shapes = [Rect(s.layer, s.y0, s.x0, s.y1, s.x1) for s in block.shapes]
    out.terminals = [{"net": t["net"],
                      "rect": Rect(t["rect"].layer, t["rect"].y0, t["rect"].x0, t["rect"].y1, t["rect"].x1),
                      "lanes": None} for t in block.terminals]
    out.nwells = [(net, Rect(r.layer, r.y0, r.x0, r.y1, r.x1)) for net, r in block.nwells]
    return out


def narrow_resistor(name, width, length, top, bottom):
    """A res_high_po unit under 2 um wide as resistor() draws it, without the metal-1 ears.

    Its terminals are the metal-1 strips on the axis at each end, for a via placed by hand."""
    block = resistor(name, width, length, top, bottom)
    ears = [t["rect"] for t in block.terminals]
    block.shapes = [s for s in block.shapes if all(s is not ear for ear in ears)]
    block.terminals = []
    for sign, net in ((1, top), (-1, bottom)):
        y0, y1 = sorted((sign * (length / 2 - 0.025), sign * (length / 2 + 2.02)))
        block.terminal(net, Rect(MET1, -0.125, y0, 0.125, y1))
    return block


def stack(name, lvt, width, length, units, nets, stub=0.6, tap=6.0):
    """Two p devices in series on one diffusion: outer contact (s), gate g, the middle node (m),
    gate k, inner contact (d), then back again, `units` times. Each unit holds two g gates and two
    k gates of `width` x `length`.

    The middle node carries no current between fingers, so it has no strap, only one contact at the
    foot of each column for a light metal-2 tie. The g gates join on a bar below the diffusion and
    the k gates on a bar above it. The d columns are local interconnect over the diffusion, with a
    metal-1 stub of `stub` that crosses the k bar to the d bar; the s columns and the tap column meet
    on a metal-2 bar over the upper part of the diffusion, so nothing crosses the g bar."""
    block = Block(name)
    sd = 0.29
    pitch = length + sd
    gates = 4 * units
    xd = gates * length + (gates + 1) * sd
    w = width

    # diffusion, implant and threshold layers
    block.rect(DIFF, 0, 0, xd, w)
    block.rect(PSDM, -0.125, -0.125, xd + 0.125, w + 0.125)
    if lvt:
        block.rect(LVTN, sd - 0.18, -0.18, xd - sd + 0.18, w + 0.18)

    # gates: g on the bottom bar, k on the top bar, kept 0.21 from the other row's end caps
    role = {0: "g", 1: "k", 2: "k", 3: "g"}
    centres = {"g": [], "k": []}
    for k in range(gates):
        gx = sd + k * pitch
        which = role[k % 4]
        if which == "g":
            block.rect(POLY, gx, -0.67, gx + length, w + 0.13)
        else:
            block.rect(POLY, gx, -0.13, gx + length, w + 0.67)
        centres[which].append(gx + length / 2)
    pad_x0 = xd + 0.3
    pads = {}
    for which, y0 in (("g", -0.67), ("k", w + 0.34)):
        first, last = centres[which][0], centres[which][-1]
        block.rect(POLY, first - 0.165, y0, last + 0.165, y0 + 0.33)
        for cx in centres[which]:
            block.rect(LICON, cx - 0.085, y0 + 0.08, cx + 0.085, y0 + 0.25)
        block.rect(NPC, first - 0.185, y0 - 0.02, last + 0.185, y0 + 0.35)
        block.rect(LI, first - 0.165, y0 + 0.08, pad_x0 + 0.31, y0 + 0.25)
        block.rect(MCON, pad_x0 + 0.06, y0 + 0.08, pad_x0 + 0.23, y0 + 0.25)
        pads[which] = block.rect(MET1, pad_x0, y0 + 0.015, pad_x0 + 1.6, y0 + 0.315)
        block.terminal(nets[which], pads[which], (pad_x0 + 0.56, pad_x0 + 1.6))

    # contact columns: s strapped, d on a stub, m with one contact at its foot
    bar_y = w - 1.5
    middle = []
    for k in range(gates + 1):
        cx = k * pitch + sd / 2
        kind = {0: "s", 1: "m", 2: "d", 3: "m"}[k % 4]
        if kind == "m":
            block.rect(LICON, cx - 0.085, 0.12, cx + 0.085, 0.29)
            via_stack(block, cx, 0.205, LI, MET2)
            middle.append(cx)
            continue
        block.rect(LI, cx - 0.085, 0, cx + 0.085, w)
        block.cuts(LICON, cx - 0.085, 0, cx + 0.085, w, 0.17, 0.17, 0, 0.12)
        if kind == "s":
            block.cuts(MCON, cx - 0.085, 0, cx + 0.085, w, 0.17, 0.19, 0, 0.06)
            block.rect(MET1, cx - 0.13, 0, cx + 0.13, w)
            via_stack(block, cx, bar_y, MET1, MET2, bottom_pad=False)
        else:
            block.cuts(MCON, cx - 0.085, w - stub, cx + 0.085, w, 0.17, 0.19, 0, 0.06)
            block.rect(MET1, cx - 0.13, w - stub, cx + 0.13, w + 0.9)
    drain_bar = block.rect(MET1, 0, w + 0.9, xd, w + 1.35)
    block.terminal(nets["d"], drain_bar)
    middle_bar = block.rect(MET2, middle[0] - 0.2, 0.005, middle[-1] + 0.2, 0.405)
    block.terminal(nets["m"], middle_bar)

    # well tap on the inner side at the top, tied to the s bar; the well steps in below it, because
    # its whole area loads the s node
    tap_x0, tap_y0 = -0.71, w - tap
    block.rect(TAP, tap_x0, tap_y0, tap_x0 + 0.41, w)
    block.rect(NSDM, tap_x0 - 0.125, tap_y0 - 0.125, -0.125, w + 0.125)
    block.cuts(LICON, tap_x0, tap_y0, tap_x0 + 0.41, w, 0.17, 0.17, 0.12, 0.12)
    block.rect(LI, tap_x0 + 0.04, tap_y0, tap_x0 + 0.37, w)
    block.cuts(MCON, tap_x0 + 0.04, tap_y0, tap_x0 + 0.37, w, 0.17, 0.19, 0.08, 0.06)
    tap_cx = tap_x0 + 0.205
    block.rect(MET1, tap_cx - 0.13, tap_y0, tap_cx + 0.13, w)
    via_stack(block, tap_cx, bar_y, MET1, MET2, bottom_pad=False)
    source_bar = block.rect(MET2, tap_cx - 0.2, bar_y - 0.2, xd - sd / 2 + 0.2, bar_y + 0.2)
    block.terminal(nets["s"], source_bar)

    block.nwells.append((nets["b"], Rect(NWELL, -0.18, -0.18, xd + 0.18, w + 0.18)))
    block.nwells.append((nets["b"], Rect(NWELL, tap_x0 - 0.18, tap_y0 - 0.18, -0.18, w + 0.18)))
    return block


def li_straps(block, role, stub=0.6):
    """Cut the metal-1 straps of the drain ("d") or source ("s") columns of a mos() block back to a
    stub of `stub` at their bar, leaving local interconnect over the diffusion. For a node whose
    wiring capacitance counts and whose series resistance does not, such as a cascode drain."""
    w = next(s for s in block.shapes if s.layer == DIFF).y1
    ends = {"d": (0.0, w + 0.7), "s": (-0.5, w)}[role]
    cut, kept = [], []
    for shape in block.shapes:
        if (shape.layer == MET1 and abs(shape.x1 - shape.x0 - 0.26) < 1e-6
                and abs(shape.y0 - ends[0]) < 1e-6 and abs(shape.y1 - ends[1]) < 1e-6):
            y0, y1 = (w - stub, shape.y1) if role == "d" else (shape.y0, stub)
            cut.append(Rect(MET1, shape.x0, y0, shape.x1, y1))
        else:
            kept.append(shape)

    # cuts in a shortened column stay only under its stub
    def outside(shape):
        return shape.layer == MCON and any(
            c.x0 <= shape.x0 and shape.x1 <= c.x1
            and not (c.y0 + 0.06 <= shape.y0 and shape.y1 <= c.y1 - 0.06)
            for c in cut)
    block.shapes = [s for s in kept if not outside(s)] + cut
    return block


def tight_well(block):
    """Drop the outer tap column of a mos() block, end its tap strip at the diffusion and draw the
    well at the minimum enclosure, for a well on a node whose capacitance counts."""
    diff = next(s for s in block.shapes if s.layer == DIFF)
    xd, w = diff.x1, diff.y1
    column = (TAP, NSDM, PSDM, LICON, LI)
    kept = []
    for shape in block.shapes:
        if shape.layer in column and shape.x0 >= xd + 0.1 and shape.y1 <= w + 0.13:
            continue
        if shape.y1 < 0 and shape.x1 > xd - 0.15:
            # tap strip and its bulk bar, cut back to the diffusion
            limits = {TAP: xd, NSDM: xd + 0.125, PSDM: xd + 0.125, LI: xd - 0.04, MET1: xd}
            if shape.layer in limits:
                shape.x1 = min(shape.x1, limits[shape.layer])
            elif shape.layer == LICON and shape.x1 > xd - 0.12:
                continue
            elif shape.layer == MCON and shape.x1 > xd - 0.1:
                continue
        kept.append(shape)
    block.shapes = kept
    taps = [s for s in block.shapes if s.layer == TAP]
    x0, y0 = min(s.x0 for s in taps), min(s.y0 for s in taps)
    well = (x0 - 0.18, y0 - 0.18, xd + 0.18, w + 0.18)
    block.nwells = [(net, Rect(NWELL, *well)) for net, _ in block.nwells]
    return block
