import os
import sys

import gdstk

import comparator
from pcells import cell_name, devices, microns, piece

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

M1, M2, M3 = (8, 0), (10, 0), (30, 0)
LABEL = (8, 25)

COLUMN = 3.0       # rppd piece pitch
SPACING = 48.0     # comparator pitch, 16 columns
TRACK = 0.9        # channel track pitch
UNIT = 34.955      # length of a whole rppd piece
TIE = {"l": "0.5u", "w": "40u"}

# The ladder lies below the comparator row. Full pieces share one bottom edge at LADDER,
# so their pads sit at y = PAD_TOP and PAD_BOTTOM.
LADDER = -43.435
PAD_TOP = LADDER + UNIT + 0.235
PAD_BOTTOM = LADDER - 0.28
RAIL = (-5.8, -4.2)            # vss rail under the comparators, over the upper tie row
VDD = (85.0, 86.0)
PORTS = 88.0

# Vertical wires around comparator k, from its origin. The taps rise on its left with a
# vss shield between them; its own ports climb on its right, the trip output farthest
# from the next comparator's inputs.
RISER = {"inp": -3.6, "shield": -2.6, "inn": -1.6}
LIFT = {"out": 42.8, "icas": 43.8, "ibias": 44.8, "vdd": 45.8}


class Drawing(comparator.Comparator):
    """The comparator's drawing primitives, with the core's own tracks, risers and ports."""

    def __init__(self, name, pcells):
        self.cell = gdstk.Cell(name)
        self.pcells = pcells

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.pcells[name], (x, y)))

    def track(self, y, x0, x1):
        self.box(M2, x0 - 0.25, y - 0.15, x1 + 0.25, y + 0.15)

    def riser(self, x, y0, y1):
        self.box(M3, x - 0.15, y0, x + 0.15, y1)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[0], texttype=LABEL[1]))

    def port(self, text, x, y):
        """Metal3 down to a labelled Metal1 pad."""
        self.via2(x, y)
        self.via1(x, y)
        self.label(text, x, y)


# LADDER
def columns():
    """The ladder from left to right: (string, segment, start net, end net, length) for each
    piece, None for a dummy and "" for an empty column; and the column of each tap gap."""
    strings = {"a": {}, "b": {}}
    for name, kind, nodes, params in devices(os.path.join(ROOT, "ip/ladder.sp")):
        segment = int(name[3:].split("_")[0])
        strings[name[2]].setdefault(segment, []).append((nodes[0], nodes[1], microns(params["l"])))

    # Each tap gap holds a dummy at either side and empty columns, so that gap k sits
    # exactly one comparator pitch after gap k - 1.
    order, gaps = [None], {}
    pitch = round(SPACING / COLUMN)
    for segment in range(1, 9):
        for string in "ab":
            order += [(string, segment) + piece for piece in strings[string][segment]]
        order.append(None)
        if segment == 8:
            break
        empty = 2 if segment == 1 else gaps[segment - 1] + pitch - len(order)
        order += [""] * empty
        gaps[segment] = len(order)
        order.append(None)
    return order, gaps


def draw_ladder(drawing):
    """Both strings, one orientation, A rising from its f1 end and B falling from its own, so
    that taps a_k and b_k always land on opposite edges. Returns net -> [(x, edge)] of the
    segment ends, the columns of the tap gaps and the width."""
    order, gaps = columns()
    ends = {}
    previous = {}
    turn = {"a": 0, "b": 1}
    for index, entry in enumerate(order):
        x = index * COLUMN
        if entry == "":
            continue
        if entry is None:
            drawing.place(cell_name("rppd", piece("rppd", {"w": "2u", "l": f"{UNIT:g}u"})), x, LADDER)
            drawing.box(M1, x + 0.85, PAD_TOP, x + 1.15, RAIL[0] + 0.1)
            drawing.box(M1, x + 0.85, PAD_BOTTOM, x + 1.15, PAD_BOTTOM - 2.95)
            continue

        # A trim piece is pushed against the edge of its tap.
        string, segment, start, end, length = entry
        rising = turn[string] % 2 == 0
        turn[string] += 1
        up, down = (end, start) if rising else (start, end)
        y = LADDER + (UNIT - length if up == end else 0.0)
        drawing.place(cell_name("rppd", piece("rppd", {"w": "2u", "l": f"{length:g}u"})), x, y)
        pads = {down: (y - 0.28, PAD_BOTTOM), up: (y + length + 0.235, PAD_TOP)}

        # Neighbours in one segment share a pad row; a trim piece climbs to it on Metal1.
        if start in previous:
            left = previous.pop(start)
            pad, level = pads[start]
            if pad != level:
                drawing.box(M1, x + 0.85, pad, x + 1.15, level)
            drawing.box(M1, left + 0.02, level - 0.15, x + 1.98, level + 0.15)
        else:
            ends.setdefault(start, []).append((x + 1.0, pads[start][1]))
        if end.startswith("r"):
            previous[end] = x
        else:
            ends.setdefault(end, []).append((x + 1.0, pads[end][1]))
    return ends, gaps, len(order) * COLUMN


def channel(drawing, ends, risers):
    """One Metal2 track a tap, above or below the ladder, fed by Metal1 stubs from its pads.
    Tracks whose spans meet take separate rows."""
    tracks = {}
    taken = []
    for net in sorted(ends, key=lambda n: min(x for x, _ in ends[n])):
        if net.startswith("f"):
            continue
        edge = ends[net][0][1]
        assert all(pad == edge for _, pad in ends[net]), net
        xs = [x for x, _ in ends[net]] + [risers[net]]
        low, high = min(xs), max(xs)
        row = 0
        while any(e == edge and r == row and low < b + 1.0 and a < high + 1.0 for e, r, a, b in taken):
            row += 1
        taken.append((edge, row, low, high))
        away = 1.0 if edge == PAD_TOP else -1.0
        y = edge + away * (1.0 + row * TRACK)
        for x, pad in ends[net]:
            drawing.box(M1, x - 0.15, pad, x + 0.15, y)
            drawing.via1(x, y)
        drawing.track(y, low, high)
        tracks[net] = y
    return tracks


def ties(drawing, x0, x1, y):
    """A row of substrate ties spread evenly from x0 to x1, under a Metal1 strap."""
    count = int((x1 - x0 + 1.0) // 41.0)
    step = (x1 - x0 - 40.0) / (count - 1)
    for number in range(count):
        drawing.place(cell_name("ptap1", TIE), round(x0 + number * step, 2), y)
    drawing.box(M1, x0, y + 0.12, x1, y + 0.38)


# CORE
def core_cell(pcells):
    drawing = Drawing("core", pcells)
    ends, gaps, width = draw_ladder(drawing)
    origins = {k: gaps[k] * COLUMN + 1.0 for k in range(1, 8)}

    # SUBSTRATE TIES
    # One tie row along the rail under the comparators and one below the ladder, joined at
    # both ends of the ladder so that vss does not rely on the substrate.
    bottom = PAD_BOTTOM - 3.2
    ties(drawing, -1.5, width + 0.5, RAIL[0] + 0.1)
    drawing.box(M1, -1.5, RAIL[0], width + 0.5, RAIL[1])
    ties(drawing, -1.5, width + 0.5, bottom)
    for x in (-1.5, width):
        drawing.box(M1, x, bottom + 0.12, x + 0.5, RAIL[1])
    drawing.label("vss", 0.0, sum(RAIL) / 2)

    # COMPARATORS
    # The comparator is drawn once and placed seven times.
    scratch = gdstk.Cell("scratch")
    ports = comparator.place(scratch, pcells)
    drawn = scratch.references[0].cell
    risers = {}
    for k, x in origins.items():
        drawing.cell.add(gdstk.Reference(drawn, (x, 0.0)))
        risers["a" + str(k)] = x + RISER["inp"]
        risers["b" + str(k)] = x + RISER["inn"]
    tracks = channel(drawing, ends, risers)

    # TAPS
    for k, x in origins.items():
        for net, pin in (("a", "inp"), ("b", "inn")):
            tap, riser = net + str(k), x + RISER[pin]
            y = ports[pin][1]
            drawing.via2(riser, tracks[tap])
            drawing.riser(riser, tracks[tap], y)
            drawing.via2(riser, y)
            drawing.track(y, riser, x + ports[pin][0])
        shield = x + RISER["shield"]
        drawing.riser(shield, PAD_TOP - 1.0, -3.2)
        drawing.via2(shield, sum(RAIL) / 2)
        drawing.via1(shield, sum(RAIL) / 2)

    # COMPARATOR PORTS
    # The hysteresis input joins the trip output on its way to the top edge.
    last = max(origins.values()) + LIFT["vdd"]
    drawing.box(M1, min(origins.values()), VDD[0], last, VDD[1])
    drawing.label("vdd", min(origins.values()) + 1.0, sum(VDD) / 2)
    for k, x in origins.items():
        for net, lift in LIFT.items():
            start = ports[net][1]
            drawing.track(start, x + ports[net][0], x + lift)
            drawing.via2(x + lift, start)
            if net == "vdd":
                drawing.riser(x + lift, start, sum(VDD) / 2)
                drawing.via2(x + lift, sum(VDD) / 2)
                drawing.via1(x + lift, sum(VDD) / 2)
                continue
            drawing.riser(x + lift, start, PORTS)
            drawing.port({"out": "t"}.get(net, net) + str(k), x + lift, PORTS)
        hys = ports["hys"][1]
        drawing.track(hys, x + ports["hys"][0], x + LIFT["out"])
        drawing.via2(x + LIFT["out"], hys)

    # FOLD ENDS
    for net in ("f1p", "f1n", "f2p", "f2n"):
        x, y = ends[net][0]
        drawing.label(net, x, y)
    return drawing.cell


if __name__ == "__main__":
    folder = sys.argv[1]
    pcells = {cell.name: cell for cell in gdstk.read_gds(os.path.join(folder, "pcells.gds")).cells}
    top = core_cell(pcells)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(os.path.join(folder, "core.gds"))
