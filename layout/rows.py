"""Rows of MOS blocks placed side by side, as the stage bias and the CMFB are drawn."""

from draw import MET1, MET2, NSDM, PSDM, mos

# a source bar joined to the bulk bar below it, for a device whose source is its bulk
SOURCE_TIE = (-1.72, -0.5)
# origin to origin, less the diffusion length, of blocks in a row with their own tap columns
TAP_STEP = 1.69
# the same where the next block has another width, so that no gate pad meets its drain bar
WIDE_STEP = 2.04


def device(cell, name, kind, lvt, width, length, fingers, nets, x, y, flip_x=False, flip_y=False,
           tie=False):
    """One mos() block at (x, y); with tie, its source bar is joined to its bulk bar."""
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
    """Origin of the next block of the row."""
    return round(placed.x_hi + step, 3)


def join(cell, left, right):
    """Bridge the tap implant and the bulk bar between two blocks of one row."""
    implant = PSDM if left.kind == "n" else NSDM
    x0, x1 = left.x_hi + 0.8, right.x_lo - 0.8
    y0, y1 = (left.origin[1] + left.flip * v for v in (-1.875, min(left.width, right.width) + 0.125))
    cell.rect(implant, x0, y0, x1, y1)
    bulk = bar_y(left, "b")
    cell.rect(MET1, x0 - 0.2, bulk - 0.175, x1 + 0.2, bulk + 0.175)


def gate_x(placed):
    # between this block's drain bar and the next one's at the tap pitch
    return round(placed.x_lo - 0.505 if placed.flip_x else placed.x_hi + 0.505, 3)


def bar_y(placed, which):
    """Centre height of a block's drain, gate pad, source or bulk bar."""
    local = {"d": placed.width + 0.925, "g": placed.width + 0.32, "s": -0.725, "b": -1.545}[which]
    return round(placed.origin[1] + placed.flip * local, 3)


def stub(cell, x, y_from, y_to, low=MET1, high=MET2):
    """A stub from a device bar to a track above it, with its via."""
    cell.wire(low, [(x, y_from), (x, y_to)])
    cell.via(x, y_to, low, high)
