import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import CAPM, MET1, MET2, MET3, MET4, VIA3, Block, mos  # noqa: E402
from hand import Cell  # noqa: E402
import kenola_amp  # noqa: E402
import kenola_cmfb  # noqa: E402
import kenola_stagebias  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Cs units: 4.85 um squares (50 fF), 2 um apart, in a 6 by 4 grid whose outer ring is dummies;
# the p group is the 2 by 2 block left of the axis and the n group mirrors it
UNIT = 4.85
GAP = 2.0
PITCH = UNIT + GAP
COLUMNS, ROWS = 6, 4
# metal-3 bottom plate beyond capm, metal-4 inset inside it, via3 margin inside capm
PLATE_EDGE, TOP_INSET, CUT_MARGIN = 0.3, 0.25, 0.35

# bus lines under the core, top down: (net, width); INP and INN share a line, one a half
BUS = [("VSS", 1.2), ("VREFP", 0.4), ("VREFN", 0.4), ("VCM", 0.4), ("VCMI", 0.4), ("INP", 0.4),
       ("PS", 0.4), ("PSB", 0.4), ("PSE", 0.4), ("SELP", 0.4), ("SELPB", 0.4), ("SELZ", 0.4),
       ("SELZB", 0.4), ("SELN", 0.4), ("SELNB", 0.4)]
BUS_PITCH = 0.8

# switches on plate A, outward from the array: (nfet, its source, pfet, its gate) of the p half;
# the n half swaps VREFP and VREFN
SWITCHES = [("SELP", "VREFP", "SELPB"), ("SELZ", "VCM", "SELZB"), ("SELN", "VREFN", "SELNB"),
            ("PS", "INP", "PSB")]
SWITCH_W = 6.0  # every switch finger is 6 um wide, so the drains line up under plate A's strip
# plate-B trim capacitors, |x| span and lower edge of each 1 um capm square
TRIM_SIDE = 1.0
TRIM_X = (1.2, 1.2 + TRIM_SIDE)
TRIM_Y = 33.0


def column_x(c):
    return -COLUMNS / 2 * PITCH + GAP / 2 + c * PITCH


class Lower:
    """Cs array, plate-A switch banks and plate-B switches, over the bus of references and
    clocks; `base` is the array's lowest capm edge."""

    def __init__(self, cell, base):
        self.cell = cell
        self.base = base
        self.bus_y = {}
        top = base - 12.0
        for k, (net, width) in enumerate(BUS):
            self.bus_y[net] = top - k * BUS_PITCH - (0.4 if k else 0.0)
        self.bus_x = (column_x(0) - 43.0, -column_x(0) + 43.0)

    def row_y(self, r):
        return self.base + r * PITCH

    # bus
    def draw_bus(self):
        x0, x1 = self.bus_x
        for net, width in BUS:
            y = self.bus_y[net]
            if net == "INP":
                for side, name in ((-1, "INP"), (1, "INN")):
                    xa, xb = (x0, -1.0) if side < 0 else (1.0, x1)
                    self.cell.wire(MET2, [(xa, y), (xb, y)], width)
                    self.cell.label(name, MET2, (xa + xb) / 2, y)
                continue
            self.cell.wire(MET2, [(x0, y), (x1, y)], width)
            self.cell.label(net, MET2, (x0 + x1) / 2, y)

    def drop(self, x, y, net, side):
        """Metal-3 drop from (x, y) to the bus line of `net`, with its via stacks."""
        line = "INP" if net in ("INP", "INN") else net
        yb = self.bus_y[line]
        self.cell.wire(MET3, [(x, y), (x, yb)])
        self.cell.via(x, yb, MET2, MET3)

    # Cs array
    def draw_array(self):
        cell = self.cell
        active = {(c, r) for c in (1, 2, 3, 4) for r in (1, 2)}
        for c in range(COLUMNS):
            for r in range(ROWS):
                x0, y0 = column_x(c), self.row_y(r)
                cell.rect(CAPM, x0, y0, x0 + UNIT, y0 + UNIT)
                self.cuts(VIA3, x0 + CUT_MARGIN, y0 + CUT_MARGIN, x0 + UNIT - CUT_MARGIN,
                          y0 + UNIT - CUT_MARGIN)
                if (c, r) in active:
                    continue
                # dummy: own plates, tied together by a via3 just outside the capm plate
                cell.rect(MET3, x0 - PLATE_EDGE, y0 - PLATE_EDGE, x0 + UNIT + PLATE_EDGE,
                          y0 + UNIT + PLATE_EDGE)
                cell.rect(MET4, x0 + TOP_INSET, y0 + TOP_INSET, x0 + UNIT - TOP_INSET,
                          y0 + UNIT - TOP_INSET)
                self.dummy_tie(c, r, x0, y0)

        # active groups: one bottom plate and one top sheet a side
        for side in (-1, 1):
            cs = (1, 2) if side < 0 else (3, 4)
            xa, xb = column_x(cs[0]), column_x(cs[1]) + UNIT
            ya, yb = self.row_y(1), self.row_y(2) + UNIT
            cell.rect(MET3, xa - PLATE_EDGE, ya - PLATE_EDGE, xb + PLATE_EDGE, yb + PLATE_EDGE)
            cell.rect(MET4, xa + TOP_INSET, ya + TOP_INSET, xb - TOP_INSET, yb - TOP_INSET)

        # dummy ring: metal-3 bridges in every gap but the plate-A exits, metal-4 bridges in
        # every gap but the plate-B exits
        ring = [(c, 0) for c in range(COLUMNS)] + [(c, ROWS - 1) for c in range(COLUMNS)]
        ring += [(0, r) for r in range(1, ROWS - 1)] + [(COLUMNS - 1, r) for r in range(1, ROWS - 1)]
        ring = set(ring)
        for c, r in ring:
            for dc, dr in ((1, 0), (0, 1)):
                other = (c + dc, r + dr)
                if other not in ring:
                    continue
                x0, y0 = column_x(c), self.row_y(r)
                if dc:
                    box = (x0 + UNIT - TOP_INSET, y0 + 1.2, x0 + PITCH + TOP_INSET, y0 + UNIT - 1.2)
                else:
                    box = (x0 + 1.2, y0 + UNIT - TOP_INSET, x0 + UNIT - 1.2, y0 + PITCH + TOP_INSET)
                plate_a_exit = dr and c in (0, COLUMNS - 1) and r == 1
                plate_b_exit = dc and r in (0, ROWS - 1) and c in (1, 3)
                if not plate_a_exit:
                    cell.rect(MET3, *box)
                if not plate_b_exit:
                    cell.rect(MET4, *box)

    def cuts(self, layer, x0, y0, x1, y1):
        holder = Block("cuts")
        holder.cuts(layer, x0, y0, x1, y1, 0.2, 0.2, 0.0, 0.0)
        self.cell.shapes += holder.shapes

    def dummy_tie(self, c, r, x0, y0):
        """Via3 from a dummy's top plate to its bottom plate, outward from the array."""
        cell = self.cell
        if r in (0, ROWS - 1):
            ym = y0 + UNIT + 0.6 if r else y0 - 0.6
            cell.rect(MET3, x0 + UNIT / 2 - 0.5, min(ym, y0) - 0.4 if not r else y0,
                      x0 + UNIT / 2 + 0.5, max(ym, y0 + UNIT) + 0.4 if r else y0 + UNIT)
            cell.rect(MET4, x0 + UNIT / 2 - 0.4, min(ym, y0 + 1) - 0.3,
                      x0 + UNIT / 2 + 0.4, max(ym, y0 + UNIT - 1) + 0.3)
            cell.rect(VIA3, x0 + UNIT / 2 - 0.1, ym - 0.1, x0 + UNIT / 2 + 0.1, ym + 0.1)
        else:
            xm = x0 - 0.6 if c == 0 else x0 + UNIT + 0.6
            cell.rect(MET3, min(xm, x0) - 0.4 if c == 0 else x0, y0 + UNIT / 2 - 0.5,
                      max(xm, x0 + UNIT) + 0.4 if c else x0 + UNIT, y0 + UNIT / 2 + 0.5)
            cell.rect(MET4, min(xm, x0 + 1) - 0.3, y0 + UNIT / 2 - 0.4,
                      max(xm, x0 + UNIT - 1) + 0.3, y0 + UNIT / 2 + 0.4)
            cell.rect(VIA3, xm - 0.1, y0 + UNIT / 2 - 0.1, xm + 0.1, y0 + UNIT / 2 + 0.1)

    def plate_b_x(self, side):
        return side * (column_x(3) + UNIT + GAP / 2)

    def plate_a_y(self):
        return self.row_y(2) - GAP / 2

    # switches
    def draw_banks(self):
        for side in (-1, 1):
            self.draw_bank(side)
            self.draw_plate_b_switch(side)
        # dummy ring to VSS from the ties under the bottom row's corner dummies
        for c in (0, COLUMNS - 1):
            xm = column_x(c) + UNIT / 2
            self.cell.wire(MET3, [(xm, self.row_y(0) - 0.6), (xm, self.bus_y["VSS"])], 0.6)
            self.cell.via(xm, self.bus_y["VSS"], MET2, MET3)

    def draw_bank(self, side):
        """Four switch pairs on plate A, outward from the array, each an nfet and a pfet."""
        cell = self.cell
        plate = "AP" if side < 0 else "AN"
        strip_y = self.plate_a_y()
        y0 = strip_y - SWITCH_W - 0.925
        x = abs(column_x(0)) + 3.0
        far = x
        for k, (gate, source, gate_b) in enumerate(SWITCHES):
            if side > 0:
                source = {"VREFP": "VREFN", "VREFN": "VREFP", "INP": "INN"}.get(source, source)
            # nfet, then the pfet (two fingers, drain between them, well on its source)
            n = mos(f"n{k}", "n", True, SWITCH_W, 0.15, 1,
                    {"d": plate, "g": gate, "s": source, "b": "VSS"}, min_bar=1.5)
            placed = cell.put(n, side * x, y0, flip_x=side < 0)
            self.hook_switch(placed, side, gate, source, "VSS", strip_y)
            p = mos(f"p{k}", "p", True, SWITCH_W, 0.35, 2,
                    {"d": plate, "g": gate_b, "s": source, "b": source}, min_bar=1.5)
            placed = cell.put(p, side * (x + 4.5), y0, flip_x=side < 0)
            self.hook_switch(placed, side, gate_b, source, source, strip_y)
            far = x + 4.5 + 1.6
            x += 9.5
        # plate A's strip on metal 2 over the drain bars, in the gap between the array's rows up
        # to a via2 on the bottom plate, because metal 3 must keep 1.34 um from a dummy's capm
        inner = abs(column_x(1)) - 0.5
        cell.wire(MET2, [(side * inner, strip_y), (side * far, strip_y)], 0.4)
        cell.via(side * inner, strip_y, MET2, MET3)

    def hook_switch(self, placed, side, gate, source, bulk, strip_y):
        cell = self.cell
        # drain up to plate A's strip
        bar = placed.terminals[2][1]
        cell.via(bar.cx, strip_y, MET1, MET2)
        # gate pad: down on metal 1 past the drain's strip, then to its bus line
        pad = placed.terminals[0][1]
        xg = pad.x1 - 0.3 if side > 0 else pad.x0 + 0.3
        yg = pad.cy - 1.2
        cell.wire(MET1, [(xg, pad.cy), (xg, yg)])
        cell.via(xg, yg, MET1, MET3)
        self.drop(xg, yg, gate, side)
        # source bar down to its line, beside the diffusion
        src = placed.terminals[1][1]
        xs = src.x0 + 0.4 if side > 0 else src.x1 - 0.4
        cell.via(xs, src.cy, MET1, MET3)
        self.drop(xs, src.cy, source, side)
        # bulk: a pfet's is its source, tied on metal 1; an nfet's goes to VSS
        tap = placed.terminals[3][1]
        if bulk == source:
            xt = src.x0 + 0.15 if side > 0 else src.x1 - 0.15
            cell.wire(MET1, [(xt, src.cy), (xt, tap.cy)], 0.3)
        else:
            xt = xs + (1.0 if side > 0 else -1.0)
            cell.via(xt, tap.cy, MET1, MET3)
            self.drop(xt, tap.cy, "VSS", side)

    def draw_plate_b_switch(self, side):
        """The plate-B switch under the array, its bare drain on plate B's strap."""
        cell = self.cell
        plate = "BP" if side < 0 else "BN"
        sw = mos(f"sb{side}", "n", True, 6.0, 0.15, 1,
                 {"d": plate, "g": "PSE", "s": "VCMI", "b": "VSS"}, bare_drain=True)
        xb = self.plate_b_x(side)
        top = self.row_y(0) - 1.6
        y0 = top - 6.0 - 1.15
        # drain bar centred under plate B's strap
        placed = cell.put(sw, xb - (0.365 if side > 0 else -0.365), y0, flip_x=side < 0)
        drain = placed.terminals[2][1]
        cell.via(drain.cx, drain.cy, MET1, MET4)
        cell.wire(MET4, [(drain.cx, drain.cy), (drain.cx, self.row_y(1) + 1.0)])
        pad = placed.terminals[0][1]
        xg = pad.x1 - 0.3 if side > 0 else pad.x0 + 0.3
        cell.via(xg, pad.cy, MET1, MET3)
        self.drop(xg, pad.cy, "PSE", side)
        src = placed.terminals[1][1]
        xs = src.x0 + 0.4 if side > 0 else src.x1 - 0.4
        cell.via(xs, src.cy, MET1, MET3)
        self.drop(xs, src.cy, "VCMI", side)
        tap = placed.terminals[3][1]
        xt = xs + (1.0 if side > 0 else -1.0)
        cell.via(xt, tap.cy, MET1, MET3)
        self.drop(xt, tap.cy, "VSS", side)
        self.draw_trim(side, drain)

    def draw_trim(self, side, drain):
        """Plate B's trim capacitor between the two plate-B switches: a 1 um MIM on VSS, its top
        plate taken in metal 4 to the switch drain's riser."""
        cell = self.cell
        x0, x1 = sorted((side * TRIM_X[0], side * TRIM_X[1]))
        y0, y1 = TRIM_Y, TRIM_Y + TRIM_SIDE
        cell.rect(CAPM, x0, y0, x1, y1)
        self.cuts(VIA3, x0 + CUT_MARGIN, y0 + CUT_MARGIN, x1 - CUT_MARGIN, y1 - CUT_MARGIN)
        cell.rect(MET4, x0 + TOP_INSET - 0.1, y0 + TOP_INSET - 0.1, x1 - TOP_INSET + 0.1,
                  y1 - TOP_INSET + 0.1)
        ym = (y0 + y1) / 2
        cell.wire(MET4, [((x0 + x1) / 2, ym), (drain.cx, ym), (drain.cx, drain.cy)])
        if side > 0:
            # one bottom plate under both, down to the VSS line
            cell.rect(MET3, -TRIM_X[1] - PLATE_EDGE, y0 - PLATE_EDGE, TRIM_X[1] + PLATE_EDGE,
                      y1 + PLATE_EDGE)
            cell.wire(MET3, [(0.0, y0), (0.0, self.bus_y["VSS"])], 0.6)
            cell.via(0.0, self.bus_y["VSS"], MET2, MET3)


def draw_lower(cell, base=40.0):
    lower = Lower(cell, base)
    lower.draw_bus()
    lower.draw_array()
    lower.draw_banks()
    return lower


# amplifier origin just above the array's top dummy ties
AMP_Y = 67.8
# the bias cell's left edge on the amplifier's; the common-mode loop beside it, clear of its well
STAGEBIAS_X = -65.1
CMFB_X = 1.75
# links over the amplifier, height of each metal-2 line above its top edge, and its width
LINKS = {"OUTP": (1.0, 0.3), "OUTN": (1.8, 0.3), "IBIAS": (2.6, 0.3), "VBN": (3.4, 0.3),
         "VBNC": (4.2, 0.3), "VBP": (5.0, 0.3), "VBPC": (5.8, 0.3), "VCM": (6.6, 0.3),
         "VCMI": (7.4, 0.3), "VSS": (8.4, 0.8), "VDD": (9.7, 0.8)}
CELLS_GAP = 11.1
# metal-3 risers outside the amplifier from the bus to the links
TRUNK_X = 68.1


class Stage:
    def __init__(self, cell):
        self.cell = cell
        self.lower = draw_lower(cell)
        amp = kenola_amp.draw()
        self.amp = cell.put(amp.block(), 0.0, AMP_Y)
        self.amp_top = AMP_Y + amp.bbox()[3]
        self.cells_y = self.amp_top + CELLS_GAP
        cmfb = kenola_cmfb.draw()
        self.cmfb = cell.put(cmfb.block(), CMFB_X, self.cells_y)
        bias = kenola_stagebias.draw()
        self.bias = cell.put(bias.block(), STAGEBIAS_X, self.cells_y)
        self.link_x = {}

    def link_y(self, net):
        return self.amp_top + LINKS[net][0]

    def link(self, net, pins=(), xs=()):
        """Pins joined on the net's metal-2 line over the amplifier: each by a metal-3 riser
        or drop at its centre. `xs` are further points on the line, such as a trunk's."""
        cell = self.cell
        y = self.link_y(net)
        width = LINKS[net][1]
        points = list(xs)
        for rect in pins:
            cell.wire(MET3, [(rect.cx, rect.cy), (rect.cx, y)], min(width, rect.x1 - rect.x0))
            points.append(rect.cx)
        for x in points:
            cell.via(x, y, MET2, MET3)
            if width > 0.5:
                cell.via(x - 0.4, y, MET2, MET3)
                cell.via(x + 0.4, y, MET2, MET3)
        cell.wire(MET2, [(min(points) - 0.2, y), (max(points) + 0.2, y)], width)
        self.link_x[net] = points[0]
        return y

    def wire_plate_b(self):
        """Plate B in metal 4 from the active sheet's top exit to the amplifier's gate pin."""
        cell = self.cell
        sheet_top = self.lower.row_y(2) + UNIT - 1.0
        y = self.lower.row_y(ROWS - 1) + UNIT + 1.8
        for side, net in ((-1, "INP"), (1, "INN")):
            x = self.lower.plate_b_x(side)
            pin = self.amp.term(net)
            cell.wire(MET4, [(x, sheet_top), (x, y), (pin.cx, y), (pin.cx, pin.cy)])

    def wire_amp_ground(self):
        """The amplifier's bottom ground bus onto the top-row corner dummies, which the ring
        ties to the VSS line."""
        cell = self.cell
        for c in (0, COLUMNS - 1):
            xm = column_x(c) + UNIT / 2
            top = self.lower.row_y(ROWS - 1) + UNIT + 0.6
            cell.wire(MET3, [(xm, top), (xm, AMP_Y + 1.0)], 1.0)

    def wire_cells(self):
        cell = self.cell
        amp, cmfb, bias = self.amp, self.cmfb, self.bias
        self.link("OUTP", [amp.term("OUTP"), cmfb.term("OUTP")])
        self.link("OUTN", [amp.term("OUTN"), cmfb.term("OUTN")])

        # XC in metal 4, over the links and across to the common-mode loop
        xc_amp, xc_cmfb = amp.term("XC"), cmfb.term("XC")
        jog = self.cells_y - 0.8
        cell.wire(MET4, [(xc_amp.cx, xc_amp.cy), (xc_amp.cx, jog), (xc_cmfb.cx, jog),
                         (xc_cmfb.cx, xc_cmfb.cy)], 0.4)
        cell.via(xc_cmfb.cx, xc_cmfb.cy, MET3, MET4)

        self.link("IBIAS", [amp.term("VBI"), bias.term("IBIAS")])
        self.link("VBN", [amp.term("VBN"), bias.term("VBN"), cmfb.term("VBN")])
        for net in ("VBNC", "VBP", "VBPC"):
            self.link(net, [amp.term(net), bias.term(net)])
        self.link("VSS", [amp.term("VSS", 0), bias.term("VSS"), cmfb.term("VSS")])
        self.link("VDD", [amp.term("VDD"), bias.term("VDD"), cmfb.term("VDD")])

        # VCM and VCMI from their bus lines up the trunks outside the amplifier
        for net, x in (("VCM", TRUNK_X), ("VCMI", -TRUNK_X)):
            bus = self.lower.bus_y[net]
            end = self.lower.bus_x[1 if x > 0 else 0]
            side = 1 if x > 0 else -1
            cell.wire(MET2, [(end - side * 1.0, bus), (x + side * 0.2, bus)], 0.4)
            cell.via(x, bus, MET2, MET3)
            cell.wire(MET3, [(x, bus), (x, self.link_y(net))])
        self.link("VCM", [cmfb.term("VCM"), bias.term("VCM")], xs=[TRUNK_X])
        self.link("VCMI", [bias.term("VCMI")], xs=[-TRUNK_X])

    def ports(self):
        """Labels of the ports that the lower part's bus lines do not carry."""
        for net in ("OUTP", "OUTN"):
            pin = self.amp.term(net)
            self.cell.label(net, MET3, pin.cx, pin.cy)
        for net in ("IBIAS", "VDD"):
            self.cell.label(net, MET2, self.link_x[net], self.link_y(net))


def draw():
    cell = Cell("kenola_mdac")
    stage = Stage(cell)
    stage.wire_plate_b()
    stage.wire_amp_ground()
    stage.wire_cells()
    stage.ports()
    cell.merge_wells()
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "kenola_mdac.gds"))
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    cell = draw()
    cell.write(args.out)
    x0, y0, x1, y1 = cell.bbox()
    print(f"kenola_mdac: {x1 - x0:.1f} x {y1 - y0:.1f} um, {cell.area():.0f} um2, "
          f"written to {args.out}")


if __name__ == "__main__":
    main()
