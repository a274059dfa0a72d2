"""Hand placement and point-to-point wiring for the drawn cells.

A Cell holds shapes in its own um. Every device block (from draw.py) is put at coordinates
written in the cell's script; wires are straight metal segments between points written there
too, with via stacks where they change layer. Nothing here places or routes by itself."""

import gdstk

from draw import (Block, Rect, LI, MET1, MET2, MET3, MET4, NWELL, LABEL, snap, via_stack)

# default wire widths, a little over each metal's minimum
WIDTH = {LI: 0.17, MET1: 0.3, MET2: 0.3, MET3: 0.4, MET4: 0.4}
# n-wells of one net closer than the well spacing rule are joined
WELL_SPACE = 1.27


class Placed:
    """A block where the cell put it: its terminals by net, and its outline."""

    def __init__(self, name, terminals, bbox):
        self.name = name
        self.terminals = terminals
        self.bbox = bbox

    def term(self, net, index=0):
        found = [t for n, t in self.terminals if n == net]
        if not found:
            raise KeyError(f"{self.name} has no terminal on {net}")
        return found[index]

    def terms(self, net):
        return [t for n, t in self.terminals if n == net]


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.nwells = []
        self.labels = []
        self.pins = {}
        self.placed = {}

    # shapes
    def rect(self, layer, x0, y0, x1, y1):
        shape = Rect(layer, x0, y0, x1, y1)
        self.shapes.append(shape)
        return shape

    def put(self, block, x, y, flip_x=False, flip_y=False):
        """Block with its local origin at (x, y), mirrored first about its local axes."""
        def move(r):
            return r.moved(0, 0, flip_x, flip_y).moved(x, y)
        self.shapes += [move(s) for s in block.shapes]
        self.nwells += [(net, move(r)) for net, r in block.nwells]
        terminals = [(t["net"], move(t["rect"])) for t in block.terminals]
        for net, rects in getattr(block, "pins", {}).items():
            terminals += [(net, move(r)) for r in rects]
        outline = [move(s) for s in block.shapes] + [move(r) for _, r in block.nwells]
        bbox = (min(s.x0 for s in outline), min(s.y0 for s in outline),
                max(s.x1 for s in outline), max(s.y1 for s in outline))
        placed = Placed(block.name, terminals, bbox)
        self.placed[block.name] = placed
        return placed

    def wire(self, layer, points, width=None):
        """Straight segments through `points` on one layer, each as wide as `width`."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire ({xa}, {ya}) to ({xb}, {yb}) is not straight")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, low, high):
        holder = Block("via")
        via_stack(holder, x, y, low, high)
        self.shapes += holder.shapes

    def pin(self, net, layer, rect):
        """A port: the rect is kept for the level above, and labelled at its centre."""
        self.pins.setdefault(net, []).append(rect)
        self.label(net, layer, rect.cx, rect.cy)

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, x, y))

    def block(self):
        """This cell as a block for a cell above it: shapes, wells, and its pins as terminals."""
        block = Block(self.name)
        block.shapes = list(self.shapes)
        block.nwells = list(self.nwells)
        block.pins = {net: list(rects) for net, rects in self.pins.items()}
        return block

    def bbox(self):
        every = self.shapes + [r for _, r in self.nwells]
        return (min(s.x0 for s in every), min(s.y0 for s in every),
                max(s.x1 for s in every), max(s.y1 for s in every))

    def area(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0)

    def merge_wells(self):
        """Join n-wells of one net that stand closer than the spacing rule, over their overlap."""
        by_net = {}
        for net, rect in self.nwells:
            by_net.setdefault(net, []).append(rect)
        for net, rects in by_net.items():
            for a in rects:
                for b in rects:
                    if a is b:
                        continue
                    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                    gap = b.x0 - a.x1
                    if 0 < gap < WELL_SPACE and y1 > y0:
                        self.nwells.append((net, Rect(NWELL, a.x1, y0, b.x0, y1)))
                    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                    gap = b.y0 - a.y1
                    if 0 < gap < WELL_SPACE and x1 > x0:
                        self.nwells.append((net, Rect(NWELL, x0, a.y1, x1, b.y0)))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for shape in self.shapes + [r for _, r in self.nwells]:
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=shape.layer[0], datatype=shape.layer[1]))
        for text, layer, x, y in self.labels:
            lay, kind = LABEL[layer]
            cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=kind))
        library.write_gds(path)
        return cell


def trial_config(cell, schematic, gds):
    """A configuration of kind analog that judges one drawn cell alone (drc, lvs, pex)."""
    return (f'# written by layout/hand.py: one drawn cell judged alone, outside sign-off\n'
            f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["{cell}"]\n'
            f'schematic = "{schematic}"\nlayout = "{gds}"\n\n'
            f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')


def write_trial(cell, root):
    """The cell's GDS and a configuration that judges it alone, both under build/layout/."""
    name = cell.name
    out = root / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    cell.write(str(out / f"{name}.gds"))
    (out / f"{name}.toml").write_text(
        trial_config(name, f"cells/{name}.spice", f"build/layout/{name}.gds"))
    x0, y0, x1, y1 = cell.bbox()
    print(f"{name}: outline ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}), {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"area {cell.area():.1f} um2")
