import gdstk

from draw import (Block, Rect, MET1, MET2, MET3, MET4, VIA1, VIA2, NWELL, LABEL, snap, via_stack)

LANE_WIDTH = 0.3
LANE_SPACE = 0.3
TRACK_SPACE = 0.4


class Floorplan:
    """Two rows of blocks facing one routing channel between them.

    Every terminal is reached by a metal-2 lane that runs straight from it into the channel, where
    each net has its own metal-3 track, as long as its lanes span. Row N lies below the channel and
    row P above it."""

    def __init__(self, name, track_widths, channel_order, split=(), clocks=(), shield=None):
        self.name = name
        self.shapes = []
        self.nwells = []
        self.terminals = []
        self.plates = {}
        self.track_widths = track_widths
        self.channel_order = channel_order
        # nets with a track at each edge of the channel, joined at both ends of it
        self.split = list(split)
        # clock tracks keep to the channel's edges, behind a track of `shield` that spans the
        # channel, so that no analog track runs beside them
        self.clocks = set(clocks)
        self.shield = shield
        if clocks and shield not in self.split:
            raise ValueError("the shield net must have a track at each channel edge")
        self.blocks = {}

    # placement
    def assign(self, side, entries):
        self.sides = getattr(self, "sides", {})
        for entry in entries:
            block = entry[0] if isinstance(entry, tuple) else entry
            self.sides[block.name] = side

    def row(self, side, entries, y_edge, start=0.0):
        x = start
        previous = "none"
        for entry in entries:
            block, options = entry if isinstance(entry, tuple) else (entry, {})
            x += options.get("before", 0.0)
            well = block.nwells[0][0] if block.nwells else None
            if previous != "none":
                x += 0.0 if (well is not None and well == previous) else options.get("gap", 1.3)
            self.place(block, x, side, y_edge, options)
            previous = well
            x = self.blocks[block.name]["bbox"][2]
        return x

    def place(self, block, x_left, side, y_edge, options):
        flip_x = options.get("flip_x", False)
        flip_y = options.get("flip_y", False)
        shapes = [s.moved(0, 0, flip_x, flip_y) for s in block.shapes]
        wells = [(net, r.moved(0, 0, flip_x, flip_y)) for net, r in block.nwells]
        every = shapes + [r for _, r in wells]
        x0 = min(s.x0 for s in every)
        y0 = min(s.y0 for s in every)
        y1 = max(s.y1 for s in every)
        dx = x_left - x0
        dy = (y_edge - y1 if side == "N" else y_edge - y0) + options.get("dy", 0.0)
        placed = [s.moved(dx, dy) for s in shapes]
        self.shapes += placed
        self.nwells += [(net, r.moved(dx, dy)) for net, r in wells]
        for term in block.terminals:
            rect = term["rect"].moved(0, 0, flip_x, flip_y).moved(dx, dy)
            a, b = term["lanes"]
            a, b = (-b, -a) if flip_x else (a, b)
            self.terminals.append({"net": term["net"], "rect": rect, "lanes": (a + dx, b + dx),
                                   "side": side, "block": block.name})
        for net, plate in getattr(block, "plates", {}).items():
            self.plates[net] = plate.moved(0, 0, flip_x, flip_y).moved(dx, dy)
        outline = placed + [r.moved(dx, dy) for _, r in wells]
        xs = [s.x0 for s in outline] + [s.x1 for s in outline]
        ys = [s.y0 for s in outline] + [s.y1 for s in outline]
        self.blocks[block.name] = {"bbox": (min(xs), min(ys), max(xs), max(ys)), "dx": dx, "dy": dy,
                                   "side": side}

    def terminal(self, block, net):
        found = [t for t in self.terminals if t["block"] == block and t["net"] == net]
        if len(found) != 1:
            raise ValueError(f"{block}: {len(found)} terminals on {net}")
        return found[0]

    # routing
    def track_layout(self, y0, blocks):
        present = {t["net"] for block in blocks for t in block.terminals}
        plates = {net for block in blocks for net in getattr(block, "plates", {})}
        # nets of row N low in the channel and those of row P high, so few lanes cross
        upper = {}
        for block in blocks:
            side = self.sides.get(block.name)
            for t in block.terminals:
                upper.setdefault(t["net"], []).append(1.0 if side == "P" else 0.0)
        middle = [n for n in self.channel_order if n in present and n not in plates
                  and n not in self.split]
        middle.sort(key=lambda n: sum(upper[n]) / len(upper[n]))
        if self.clocks:
            low = [n for n in middle if n in self.clocks and sum(upper[n]) / len(upper[n]) < 0.5]
            high = [n for n in middle if n in self.clocks and n not in low]
            analog = [n for n in middle if n not in self.clocks]
            middle = low + [f"{self.shield}@S0"] + analog + [f"{self.shield}@S1"] + high
        nets = [f"{n}@N" for n in self.split] + middle + [f"{n}@P" for n in self.split]
        missing = sorted(present - set(nets) - plates - set(self.split))
        if missing:
            raise ValueError(f"nets with no track or strap: {missing}")
        self.track_y = {}
        y = y0 + TRACK_SPACE
        for net in nets:
            width = self.track_width(net)
            self.track_y[net] = y + width / 2
            y += width + TRACK_SPACE
        return y

    def track_width(self, track):
        if "@S" in track:
            return 0.4
        return self.track_widths.get(track.split("@")[0], 0.4)

    def m2_clear(self, rect, lanes):
        for other in lanes:
            if (rect.x0 < other.x1 + LANE_SPACE and other.x0 < rect.x1 + LANE_SPACE
                    and rect.y0 < other.y1 + LANE_SPACE and other.y0 < rect.y1 + LANE_SPACE):
                return False
        return True

    def route(self, lane_count):
        m2 = [s for s in self.shapes if s.layer == MET2]
        spans = {}
        order = sorted(self.terminals, key=lambda t: t["rect"].x1 - t["rect"].x0)
        for term in order:
            net = term["net"]
            if net in self.plates:
                continue
            rect = term["rect"]
            margin = 0.165
            a = max(term["lanes"][0], rect.x0 + margin)
            b = min(term["lanes"][1], rect.x1 - margin)
            wanted = lane_count(net, b - a)
            track = f"{net}@{term['side']}" if net in self.split else net
            y_track = self.track_y[track]
            y_via = snap(rect.cy)
            if term["side"] == "N":
                lo, hi = y_via - 0.2, y_track + 0.2
            else:
                lo, hi = y_track - 0.2, y_via + 0.2
            steps = int(round((b - a) / 0.05))
            candidates = [snap(a + k * 0.05) for k in range(steps + 1)]
            centre = (a + b) / 2
            candidates.sort(key=lambda x: abs(x - centre))
            placed = 0
            for x in candidates:
                lane = Rect(MET2, x - LANE_WIDTH / 2, lo, x + LANE_WIDTH / 2, hi)
                if not self.m2_clear(lane, m2):
                    continue
                m2.append(lane)
                self.shapes.append(lane)
                if rect.layer == MET1:
                    self.shapes.append(Rect(VIA1, x - 0.075, y_via - 0.075, x + 0.075, y_via + 0.075))
                elif rect.layer == MET3:
                    self.shapes.append(Rect(VIA2, x - 0.1, y_via - 0.1, x + 0.1, y_via + 0.1))
                else:
                    raise ValueError(f"{term['block']}: terminal on {rect.layer}")
                self.shapes.append(Rect(VIA2, x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1))
                spans.setdefault(track, []).append(x)
                placed += 1
                if placed == wanted:
                    break
            if placed == 0:
                near = [(round(o.x0, 2), round(o.y0, 2), round(o.x1, 2), round(o.y1, 2)) for o in m2
                        if o.x1 > a - 0.6 and o.x0 < b + 0.6 and o.y1 > lo - 0.3 and o.y0 < hi + 0.3]
                raise ValueError(f"{term['block']}: no free lane for {net} in [{a:.2f}, {b:.2f}] "
                                 f"y [{lo:.2f}, {hi:.2f}], blocked by {near}")
        if self.split:
            every = [x for xs in spans.values() for x in xs]
            left, right = min(every) - 2.0, max(every) + 2.0
            for k, net in enumerate(self.split):
                lo, hi = self.track_y[f"{net}@N"], self.track_y[f"{net}@P"]
                for x in (left - 3.0 * k, right + 3.0 * k):
                    self.shapes.append(Rect(MET2, x - 1.0, lo - 0.9, x + 1.0, hi + 0.9))
                    for y in (lo, hi):
                        for dx in (-0.6, -0.2, 0.2, 0.6):
                            for dy in (-0.2, 0.2):
                                self.shapes.append(Rect(VIA2, x + dx - 0.1, y + dy - 0.1,
                                                        x + dx + 0.1, y + dy + 0.1))
                        spans.setdefault(f"{net}@{'N' if y == lo else 'P'}", []).extend((x - 0.7, x + 0.7))
                    if net != self.shield:
                        continue
                    for track in [t for t in self.track_y if t.startswith(f"{net}@S")]:
                        y = self.track_y[track]
                        for dx in (-0.6, -0.2, 0.2, 0.6):
                            self.shapes.append(Rect(VIA2, x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1))
                        spans.setdefault(track, []).extend((x - 0.7, x + 0.7))
        for net, xs in spans.items():
            width = self.track_width(net)
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            y = self.track_y[net]
            self.shapes.append(Rect(MET3, x0, y - width / 2, x1, y + width / 2))
        self.spans = spans

    def strap(self, net, width=0.4):
        """Metal-4 strap from a capm plate straight across to each terminal of `net`."""
        plate = self.plates[net]
        holder = Block(net)
        for term in [t for t in self.terminals if t["net"] == net]:
            rect = term["rect"]
            if plate.cx > rect.cx:
                x = rect.x1 - 0.2
            else:
                x = rect.x0 + 0.2
            y = rect.cy
            if not plate.y0 + width / 2 <= y <= plate.y1 - width / 2:
                raise ValueError(f"{term['block']}: {net} terminal at y={y:.2f} misses the plate")
            via_stack(holder, x, y, MET1, MET4, bottom_pad=False)
            x_plate = plate.x0 + 0.3 if plate.cx > x else plate.x1 - 0.3
            holder.rect(MET4, x, y - width / 2, x_plate, y + width / 2)
        self.shapes += holder.shapes

    def merge_wells(self):
        by_net = {}
        for net, rect in self.nwells:
            by_net.setdefault(net, []).append(rect)
        for net, rects in by_net.items():
            rects.sort(key=lambda r: r.x0)
            for left, right in zip(rects, rects[1:]):
                gap = right.x0 - left.x1
                y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
                if 0 < gap < 1.27 and y1 > y0:
                    self.nwells.append((net, Rect(NWELL, left.x1, y0, right.x0, y1)))

    def label(self, ports):
        self.labels = getattr(self, "labels", [])
        for net in ports:
            if net in self.plates:
                plate = self.plates[net]
                self.labels.append((net, MET4, plate.cx, plate.cy))
                continue
            track = f"{net}@N" if net in self.split else net
            xs = self.spans.get(track)
            if not xs:
                raise ValueError(f"port {net} has no track")
            self.labels = getattr(self, "labels", [])
            self.labels.append((net, MET3, (min(xs) + max(xs)) / 2, self.track_y[track]))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for shape in self.shapes + [r for _, r in self.nwells]:
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=shape.layer[0], datatype=shape.layer[1]))
        for text, layer, x, y in getattr(self, "labels", []):
            lay, kind = LABEL[layer]
            cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=kind))
        library.write_gds(path)
        return cell
