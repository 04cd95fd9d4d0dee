import os
import sys

import gdstk

from pcells import SPLIT, cell_name, devices, microns, piece

M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
CONT, POLY, NWELL = (6, 0), (5, 0), (31, 0)
LABEL = (8, 25)

COLUMN = 3.0   # rppd piece pitch
TRACK = 0.9    # channel track pitch


class Drawing:
    def __init__(self, name, pcells):
        self.cell = gdstk.Cell(name)
        self.pcells = pcells

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, mirror=False):
        self.cell.add(gdstk.Reference(self.pcells[name], (x, y), x_reflection=mirror))

    def via1(self, x, y):
        self.box(M1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, x, y):
        self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stub(self, x, y_from, y_to):
        """Metal2 from a Metal1 pad at y_from down or up to a Metal3 track at y_to."""
        self.via1(x, y_from)
        self.box(M2, x - 0.15, y_from, x + 0.15, y_to)
        self.via2(x, y_to)

    def track(self, y, x0, x1):
        self.box(M3, x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[0], texttype=LABEL[1]))


# LADDER
def draw_ladder(drawing, x0, y0):
    """Both strings, interleaved segment by segment between two dummies, with a channel of
    Metal3 tracks below. Returns each tap's track: net -> (y, x_min, x_max)."""
    strings = {"a": [], "b": []}
    for name, kind, nodes, params in devices(os.path.join(ROOT, "ip/ladder.sp")):
        segment = int(name[3:].split("_")[0])
        strings[name[2]].append((segment, nodes[0], nodes[1], params))

    # Columns: dummy, A1, B1, A2, B2, ..., A8, B8, dummy
    unit = max(microns(params["l"]) for *_, params in strings["a"])
    dummy = (0, "vss", "vss", {"w": "2u", "l": f"{unit:g}u"})
    columns = [dummy]
    for segment in range(1, 9):
        for string in "ab":
            columns += [p for p in strings[string] if p[0] == segment]
    columns.append(dummy)

    # Pieces alternate in direction along each string, so the first runs up from its f1 end.
    ends = []      # (bottom net, top net, length)
    turn = {"a": 0, "b": 0, "d": 0}
    for segment, start, end, params in columns:
        string = "d" if segment == 0 else ("a" if start.startswith(("f1p", "a", "ra")) else "b")
        length = microns(params["l"])
        ends.append((start, end, length) if turn[string] % 2 == 0 else (end, start, length))
        turn[string] += 1
        drawing.place(cell_name("rppd", piece("rppd", params)), x0 + len(ends) * COLUMN - COLUMN, y0)

    # Neighbours in one segment share an end on Metal1; above a shorter piece a riser climbs.
    stubs = {}
    for index, (bottom, top, length) in enumerate(ends):
        x = x0 + index * COLUMN
        if index + 1 < len(ends):
            right_bottom, right_top, right_length = ends[index + 1]
            if bottom == right_bottom and bottom != "vss":
                drawing.box(M1, x + 0.02, y0 - 0.43, x + COLUMN + 1.98, y0 - 0.13)
            if top == right_top and top != "vss":
                level = y0 + max(length, right_length)
                drawing.box(M1, x + 0.02, level + 0.13, x + COLUMN + 1.98, level + 0.43)
                short = x if length < right_length else x + COLUMN
                drawing.box(M1, short + 0.02, y0 + min(length, right_length) + 0.13,
                            short + 1.98, level + 0.43)
        for net, y, offset in ((bottom, y0 - 0.28, 1.5), (top, y0 + length + 0.28, 0.5)):
            if not net.startswith("r"):
                stubs.setdefault(net, []).append((x + (offset if net == "vss" else 1.0), y))

    # Channel: one Metal3 track a net below the strings
    tracks = {}
    for number, net in enumerate(sorted(stubs, key=lambda n: (n == "vss", n))):
        y = y0 - 2.0 - number * TRACK
        xs = [x for x, _ in stubs[net]]
        for x, pad in stubs[net]:
            drawing.stub(x, pad, y)
        drawing.track(y, min(xs), max(xs))
        tracks[net] = (y, min(xs), max(xs), stubs[net][0])

    # Substrate tie beside the left dummy, joined to its lower end
    drawing.place(cell_name("ptap1", {"l": "0.5u", "w": "2u"}), x0 - 3.2, y0 - 0.53)
    drawing.box(M1, x0 - 3.13, y0 - 0.41, x0 + 1.98, y0 - 0.15)
    return tracks


def ladder_alone(pcells):
    drawing = Drawing("ladder", pcells)
    for net, (y, x_min, x_max, (x, pad)) in draw_ladder(drawing, 0, 0).items():
        drawing.label(net, x, pad)
    return drawing.cell


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

if __name__ == "__main__":
    folder = sys.argv[1]
    pcells = {cell.name: cell for cell in gdstk.read_gds(os.path.join(folder, "pcells.gds")).cells}
    for make in (ladder_alone,):
        top = make(pcells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(folder, top.name + ".gds"))
