import os
import sys

import gdstk

from pcells import SPLIT, cell_name, devices, microns, piece

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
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

    def via(self, x, y, lower, cut, upper):
        self.box(lower, x - 0.13, y - 0.3, x + 0.13, y + 0.3)
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(upper, x - 0.13, y - 0.3, x + 0.13, y + 0.3)

    def stub(self, x, y_from, y_to, upper=False):
        """From a Metal1 pad at y_from to a Metal3 track at y_to, on Metal2 or over it on Metal4."""
        self.via(x, y_from, M1, V1, M2)
        if upper:
            self.via(x, y_from, M2, V2, M3)
            self.via(x, y_from, M3, V3, M4)
            self.box(M4, x - 0.13, y_from, x + 0.13, y_to)
            self.via(x, y_to, M3, V3, M4)
        else:
            self.box(M2, x - 0.13, y_from, x + 0.13, y_to)
            self.via(x, y_to, M2, V2, M3)

    def track(self, y, x0, x1):
        self.box(M3, x0 - 0.13, y - 0.1, x1 + 0.13, y + 0.1)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[0], texttype=LABEL[1]))


# LADDER
def draw_ladder(drawing, x0, y0):
    """Both strings between two dummies, with a channel of Metal3 tracks below.
    Returns net -> (track y, track x_min, track x_max, one Metal1 pad of the net)."""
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


# COMPARATOR
# The NMOS of the preamplifier and output stage sit in a row below the channel, the PMOS (in
# one NWell) and the hysteresis inverters above it. The loads sit above the input pair and
# the output stage's PMOS above its NMOS, to keep the high-impedance tracks short, and the
# long bias devices go to the right. Every finger's source or drain and every gate reaches
# the Metal3 track of its net on its own stub: Metal2 from the row below, Metal4 from the
# row above, so that stubs of the two rows never meet in the channel.
# Tracks whose spans do not meet share a lane, which keeps the channel and its stubs short.
BELOW = ["xm_in", "xm_second_n", "xm_second_p", "xm_mirror", "xm_pull", "xm_out_n", "xm_steer_p",
         "xm_steer_n", "xm_sense_p", "xm_sense_n", "xm_hys_sink", "xm_tail", "xm_bias",
         "xm_second_tail"]
ABOVE = ["xm_load_p", "xm_load_n", "xm_invert_p", "xm_restore_p", "xm_diode_down", "xm_diode_up",
         "xm_copy_down", "xm_copy_up", "xm_out_p", "xm_invert_n", "xm_restore_n", "xm_hys_bias"]
OVER = {"xm_diode_down": "xm_second_n"}  # starts no further left than the device below

# Channel tracks from the row below upwards. The inputs sit apart from the loads against
# kickback, and vdd shields the loads and the common-mode node from the switching nets.
CHANNEL = ["vss", "inp", "tail", "inn", "ibias", "second_tail", "icas", "hys_tail", "load_p",
           "common", "load_n", "vdd", "drain_down", "mirror", "stage", "drain_up", "hys_bar",
           "hys_true", "hys", "out"]
WIRE = 1.2       # comparator track pitch, wide against coupling
SPACE = 1.5      # between two tracks in one lane
LEFT = ("vss", "inp", "inn", "vdd")  # tracks that leave the comparator on the left
RIGHT = ("vdd", "hys", "out", "ibias", "icas")
PAIR = "pnnppnnp"  # ABBA twice, a dummy finger at each end
GAP = 1.0
TIE = 15.0       # tap spacing along a row, inside the 20 um latch-up reach


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def reach(cell):
    """Top of the gate contact bar drawn above a MOS PCell."""
    return max(b[1] for a, b in boxes(cell, POLY)) + 0.5


def draw_device(drawing, stubs, name, nets, x, y, flip):
    """One MOS PCell with its gate contact beyond its right edge; returns the next free x."""
    cell = drawing.pcells[name]
    (left, bottom), (right, top) = boxes(cell, (1, 0))[-1]
    strips = sorted({round((a[0] + b[0]) / 2, 3) for a, b in boxes(cell, M1)})
    gates = boxes(cell, POLY)
    poly_top = reach(cell) - 0.5
    sign = -1 if flip else 1
    drawing.place(name, x, y, mirror=flip)

    def box(layer, x0, y0, x1, y1):
        drawing.box(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

    for number, strip in enumerate(strips):
        stubs.setdefault(nets["d" if number % 2 else "s"], []).append((x + strip, y + sign * 0.2, not flip))
    contact = right + 0.45
    box(POLY, min(a[0] for a, b in gates), poly_top, right + 0.7, poly_top + 0.5)
    box(CONT, contact - 0.08, poly_top + 0.17, contact + 0.08, poly_top + 0.33)
    stubs.setdefault(nets["g"], []).append((x + contact, y + sign * (poly_top + 0.25), not flip))
    return x + right + 0.7 + GAP


def draw_ties(drawing, kind, x0, x1, y, flip):
    """Taps every TIE um along a row's far edge, joined by a Metal1 strap."""
    length = 1.0 if kind == "ntap1" else 0.5
    name = cell_name(kind, {"l": f"{length:g}u", "w": "2u"})
    sign = -1 if flip else 1
    x = x0
    while x + 2.0 <= x1:
        drawing.place(name, x, y, mirror=flip)
        x += TIE
    drawing.box(M1, x0 + 0.07, y + sign * 0.12, x - TIE + 1.93, y + sign * (length - 0.12))
    return y + sign * length / 2


def draw_rows(drawing, x0, y0, channel):
    """Both device rows; returns the stubs of each net and the width."""
    parts = {}
    for name, kind, nodes, params in devices(os.path.join(ROOT, "ip/comparator.sp")):
        count = SPLIT.get(name, 1)
        parts[name] = (cell_name(kind, piece(kind, params, count)), dict(zip("dgsb", nodes)), kind)
    dummy = cell_name("nmos", {"w": "10u", "l": "2u", "ng": "1"})
    tied = {"d": "vss", "g": "vss", "s": "vss"}
    stubs = {}

    # Row below, mirrored; the left column carries the tap strap's stub
    x = x0 + 2.0 + GAP
    placed = {}
    for name in BELOW:
        placed[name] = x
        if name != "xm_in":
            x = draw_device(drawing, stubs, parts[name][0], parts[name][1], x, y0, True)
            continue
        x = draw_device(drawing, stubs, dummy, tied, x, y0, True)
        for side in PAIR:
            x = draw_device(drawing, stubs, parts["xm_in_" + side][0], parts["xm_in_" + side][1], x, y0, True)
        x = draw_device(drawing, stubs, dummy, tied, x, y0, True)
    edge = max(reach(drawing.pcells[parts[n][0]]) for n in parts if n in BELOW or n.startswith("xm_in"))
    strap = draw_ties(drawing, "ptap1", x0, x, y0 - edge - 0.4, True)
    stubs["vss"].append((x0 + 1.0, strap, False))
    width = x

    # Row above: the PMOS in one NWell with ntaps, then the rest of the NMOS with ptaps
    x, y = x0 + 2.0 + GAP, y0 + channel
    for name in ABOVE:
        cell, nets, kind = parts[name]
        x = max(x, placed.get(OVER.get(name), x))
        if kind == "nmos" and parts[ABOVE[ABOVE.index(name) - 1]][2] == "pmos":
            pmos = [parts[n][0] for n in ABOVE if parts[n][2] == "pmos"]
            edge = max(reach(drawing.pcells[n]) for n in pmos) + 0.4
            strap = draw_ties(drawing, "ntap1", x0, x - GAP, y + edge, False)
            stubs["vdd"].append((x0 + 1.0, strap, True))
            drawing.box(NWELL, x0 - 0.5, y - 0.5, x - GAP + 0.5, y + edge + 1.5)
            x += 2.0
            nmos_start = x
        x = draw_device(drawing, stubs, cell, nets, x, y, False)
    edge = max(reach(drawing.pcells[parts[n][0]]) for n in ABOVE[ABOVE.index("xm_hys_bias"):]) + 0.4
    strap = draw_ties(drawing, "ptap1", nmos_start - 1.4, x, y + edge, False)
    stubs["vss"].append((nmos_start - 0.9, strap, True))
    return stubs, max(width, x) - x0


def lanes(stubs, x0, width):
    """Lane of each net, the lowest in CHANNEL order that its span shares with no other net."""
    taken, lane = [], {}
    for net in CHANNEL:
        xs = [x for x, _, _ in stubs[net]]
        low = x0 - 3.0 if net in LEFT else min(xs)
        high = x0 + width + 4.0 if net in RIGHT else max(xs)
        number = 0
        while any(n == number and low < b + SPACE and a < high + SPACE for n, a, b in taken):
            number += 1
        taken.append((number, low, high))
        lane[net] = number
    return lane


def draw_comparator(drawing, x0, y0):
    """Returns the channel tracks, net -> [y, x_min, x_max], and the width."""
    stubs, width = draw_rows(Drawing("scratch", drawing.pcells), x0, y0, 0.0)
    assert set(stubs) == set(CHANNEL)
    lane = lanes(stubs, x0, width)
    stubs, width = draw_rows(drawing, x0, y0, 1.5 + (max(lane.values()) + 1) * WIRE)

    # Channel
    tracks = {}
    for net in CHANNEL:
        y = y0 + 1.0 + lane[net] * WIRE
        xs = [x for x, _, _ in stubs[net]]
        for x, pad, upper in stubs[net]:
            drawing.stub(x, pad, y, upper)
        for left, right in zip(sorted(xs), sorted(xs)[1:]):
            if right - left < 0.5:  # close pads would leave a notch under the Metal3 spacing
                drawing.box(M3, left, y - 0.3, right, y + 0.3)
        tracks[net] = [y, min(xs), max(xs)]
    return tracks, width


def port(drawing, net, x, y):
    """Metal3 down to a labelled Metal1 pad."""
    drawing.via(x, y, M2, V2, M3)
    drawing.via(x, y, M1, V1, M2)
    drawing.label(net, x, y)


def comparator_alone(pcells):
    drawing = Drawing("comparator", pcells)
    tracks, width = draw_comparator(drawing, 0, 0)
    for net, (y, x_min, x_max) in tracks.items():
        if net not in LEFT + RIGHT:
            drawing.track(y, x_min, x_max)
            continue
        edge = -2.0 if net in LEFT else width + 1.0
        drawing.track(y, min(x_min, edge), max(x_max, edge))
        port(drawing, net, edge, y)
    return drawing.cell


# CORE
# The ladder sits above the seven comparators, comparator 1 nearest to it. Each tap runs
# from the ladder's channel to its comparator's input track on a Metal2 spine at the left.
# Bias, hysteresis and trip ports leave on the right, where vdd has its spine too.
SPINE = 0.8
ROW = 54.0


def core_cell(pcells):
    drawing = Drawing("core", pcells)
    left = 20.0
    spines = {net: left - 5.0 - number * SPINE
              for number, net in enumerate(["vss"] + [s + str(k) for k in range(1, 8) for s in "ab"])}
    reached = {net: [] for net in list(spines) + ["vdd"]}

    for net, (y, x_min, x_max, (x, pad)) in draw_ladder(drawing, left, ROW + 6.0).items():
        if net in spines:
            drawing.track(y, spines[net], x_min)
            reached[net].append(y)
        if net in ("f1p", "f1n", "f2p", "f2n", "vss"):
            drawing.label(net, x, pad)

    for k in range(1, 8):
        tracks, width = draw_comparator(drawing, left, -(k - 1) * ROW)
        trip, power, pads = left + width + 1.0, left + width + 2.0, left + width + 3.5
        inputs = {"inp": "a" + str(k), "inn": "b" + str(k), "vss": "vss"}
        for net, (y, x_min, x_max) in tracks.items():
            if net in inputs:
                drawing.track(y, spines[inputs[net]], x_max)
                reached[inputs[net]].append(y)
            elif net == "vdd":
                drawing.track(y, x_min, power)
                reached["vdd"].append(y)
            elif net == "hys":
                drawing.track(y, x_min, trip)
                drawing.via(trip, y, M2, V2, M3)
                drawing.box(M2, trip - 0.13, y, trip + 0.13, tracks["out"][0])
            elif net in ("out", "ibias", "icas"):
                drawing.track(y, x_min, pads)
                port(drawing, {"out": "t"}.get(net, net) + str(k), pads, y)
                if net == "out":
                    drawing.via(trip, y, M2, V2, M3)
            else:
                drawing.track(y, x_min, x_max)
    spines["vdd"] = power
    port(drawing, "vdd", power, reached["vdd"][0])

    for net, ys in reached.items():
        for y in ys:
            drawing.via(spines[net], y, M2, V2, M3)
        drawing.box(M2, spines[net] - 0.13, min(ys), spines[net] + 0.13, max(ys))
    return drawing.cell


if __name__ == "__main__":
    folder = sys.argv[1]
    pcells = {cell.name: cell for cell in gdstk.read_gds(os.path.join(folder, "pcells.gds")).cells}
    for make in (ladder_alone, comparator_alone, core_cell):
        top = make(pcells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(folder, top.name + ".gds"))
