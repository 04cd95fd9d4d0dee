import math
import os
import sys

import gdstk

from pcells import FINGERS, SPLIT, cell_name, devices, piece

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = (8, 25)

# The pair is drawn from pieces of one size, so one PCell serves pieces and dummies.
PIECE = {"w": "45u", "l": "2u", "ng": "1"}
PAIR = "dpnnpd"  # ABBA with a dummy at each end
PAIR_X, PAIR_PITCH = 3.0, 3.4
CENTRE = 19.23  # symmetry line of the cascodes, loads and steering

# Rows and channels, bottom up
ROW_UPPER = 50.4   # cascodes, second-stage pair, sense and steering
ROW_LOADS = 62.4   # PMOS loads
ROW_INVERT_P = 77.2
ROW_INVERT_N = 81.6
STAGE = 33.8       # mirror and output inverter NMOS, with their PMOS above

EDGE_LEFT, EDGE_RIGHT = -0.2, 42.0


class Device:
    """Placed MOS: its strips as (x, bottom, top) and its gate contact."""

    def __init__(self, strips, gate):
        self.strips = strips
        self.gate = gate

    def end(self, index, toward):
        x, bottom, top = self.strips[index]
        return x, (top if toward > top else bottom)


class Comparator:
    def __init__(self, pcells):
        self.cell = gdstk.Cell("comparator")
        self.pcells = pcells
        self.ports = {}

    # PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.box(M1, x - 0.145, y - 0.195, x + 0.145, y + 0.195)
        self.box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def via2(self, x, y):
        self.box(M2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M3, x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    def leg(self, x, y0, y1):
        self.box(M1, x - 0.08, y0, x + 0.08, y1)

    def track(self, y, x0, x1):
        self.box(M2, x0 - 0.2, y - 0.15, x1 + 0.2, y + 0.15)

    def riser(self, x, y0, y1):
        self.via2(x, y0)
        self.via2(x, y1)
        self.box(M3, x - 0.15, y0, x + 0.15, y1)

    def link(self, y, ends, more=()):
        """Legs from terminals (x, y_end) to a Metal2 track at y, which also reaches the x of `more`."""
        vias = []
        for x, end in ends:
            self.leg(x, end, y)
            if all(abs(x - other) > 0.4 for other in vias):  # close legs share one via
                self.via1(x, y)
                vias.append(x)
        xs = [x for x, _ in ends] + list(more)
        self.track(y, min(xs), max(xs))

    def port(self, net, x, y):
        self.via1(x, y)
        self.cell.add(gdstk.Label(net, (x, y), layer=LABEL[0], texttype=LABEL[1]))
        self.ports[net] = (x, y)

    # DEVICES
    def place(self, name, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(self.pcells[name], (x, y), rotation=rotation))

    def mos(self, name, x, y, pad="top", contact=None):
        """A MOS PCell with a gate contact pad above or below its channel. The contact sits over
        gate `contact` (an index), or left of the active area where the gate is too short."""
        cell = self.pcells[name]
        shapes = lambda layer: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
        active = max(shapes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        gates = sorted({(tuple(a), tuple(b)) for a, b in shapes(POLY)})
        strips = sorted({(round((a[0] + b[0]) / 2, 3), a[1], b[1]) for a, b in shapes(M1)})
        self.place(name, x, y)

        poly_low = min(a[1] for a, b in gates)
        poly_high = max(b[1] for a, b in gates)
        if contact is None:
            gx = active[0][0] - 0.45
        else:
            (a, b) = gates[contact]
            gx = (a[0] + b[0]) / 2
        if pad == "top":
            low, high = poly_high, poly_high + 0.5
        else:
            low, high = poly_low - 0.5, poly_low
        gy = (low + high) / 2
        left = min(gates[0][0][0], gx - 0.2)
        right = max(gates[-1][1][0], gx + 0.2)
        self.box(POLY, x + left, y + low, x + right, y + high)
        self.box(CONT, x + gx - 0.08, y + gy - 0.08, x + gx + 0.08, y + gy + 0.08)
        self.box(M1, x + gx - 0.08, y + gy - 0.13, x + gx + 0.08, y + gy + 0.13)
        return Device([(x + sx, y + bottom, y + top) for sx, bottom, top in strips], (x + gx, y + gy))

    def rotated(self, name, x, y):
        """A long-channel NMOS turned upright: source strip at the bottom, drain at the top,
        gate contact to the right of its lower end."""
        cell = self.pcells[name]
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.place(name, x, y, rotation=math.pi / 2)
        width = y1 - 0.18 - 0.18 - y0  # channel width, without the poly end caps
        source, drain = y + 0.15, y + (x1 - x0) - 0.15
        gy = y + 1.1
        self.box(POLY, x + 0.18, gy - 0.5, x + 0.68, gy + 0.5)
        self.box(CONT, x + 0.35, gy - 0.08, x + 0.51, gy + 0.08)
        self.box(M1, x + 0.3, gy - 0.08, x + 0.56, gy + 0.08)
        middle = x - width / 2
        return Device([(middle, source, source), (middle, drain, drain)], (x + 0.43, gy))

    def tap(self, kind, width, length, x, y):
        self.place(cell_name(kind, {"l": f"{length:g}u", "w": f"{width:g}u"}), x, y)


def parts():
    """Instance name -> PCell name of every device of the schematic."""
    found = {}
    for name, kind, nodes, params in devices(os.path.join(ROOT, "ip/comparator.sp")):
        found[name] = cell_name(kind, piece(kind, params, SPLIT.get(name, 1), FINGERS.get(name, 1)))
    return found


def mirrored(x, width):
    return 2 * CENTRE - x - width


def draw(pcells):
    drawing = Comparator(pcells)
    cells = parts()
    width = {name: pcells[cell].bounding_box()[1][0] for name, cell in cells.items()}
    width.update({name: w - 0.31 for name, w in width.items() if "pmos" in cells[name]})

    def mos(name, x, y, pad="top", contact=0):
        return drawing.mos(cells[name], x, y, pad, contact)

    # TIES
    # A ring of substrate ties. Both columns run the full height and their inner edges are 39 um
    # apart, so every part of the NMOS active areas lies within the kit's 20 um latch-up reach
    # (LU.b) of a tie. The columns stop short of the strips, since overlapping tap PCells break
    # the contact bar rules.
    drawing.tap("ptap1", 0.5, 86.1, 1.0, -3.6)
    drawing.tap("ptap1", 0.5, 86.1, 40.5, -3.6)
    drawing.tap("ptap1", 40, 0.5, 1.0, -4.5)
    drawing.tap("ptap1", 40, 0.5, 1.0, 82.9)
    drawing.tap("ntap1", 33, 1, 5.0, 75.4)
    drawing.tap("ntap1", 12, 1, 27.0, STAGE + 6.0)
    vss_bottom, vss_top, vdd_top, vdd_island = -4.25, 83.15, 75.9, STAGE + 6.5
    for x in (1.25, 40.75):
        drawing.box(M1, x - 0.08, vss_bottom, x + 0.08, -3.4)
    drawing.box(M1, 1.17, 82.4, 1.33, vss_top)
    drawing.box(NWELL, 4.7, 61.6, 38.3, 78.6)
    drawing.box(NWELL, 26.6, STAGE + 3.4, 39.3, STAGE + 7.3)

    # INPUT PAIR
    # Sources at the bottom with the gates, drains at the top towards the cascodes.
    pair = []
    for number, side in enumerate(PAIR):
        x = PAIR_X + number * PAIR_PITCH
        pair.append((side, drawing.mos(cell_name("nmos", PIECE), x, 0.0, "bottom", 0)))
    for side, device in pair:
        if side == "d":
            drawing.link(vss_bottom, [device.end(0, -9), device.end(1, -9), device.gate], ())
    tail_ends = [device.end(0, -9) for side, device in pair if side != "d"]
    inp = [device.gate for side, device in pair if side == "p"]
    inn = [device.gate for side, device in pair if side == "n"]
    drain_p = [device.end(1, 99) for side, device in pair if side == "p"]
    drain_n = [device.end(1, 99) for side, device in pair if side == "n"]

    # BIAS COLUMN
    # The tail is stacked from pieces of the bias diode's size, so the mirror ratios hold finger for finger.
    tails = [mos("xm_tail", 27.5, 5.2 * number) for number in range(SPLIT["xm_tail"])]
    shift = mos("xm_shift", 37.3, 0.0)
    bias = mos("xm_bias", 27.5, 20.8)
    second_tail = mos("xm_second_tail", 27.5, 27.4, "bottom")
    sink = drawing.rotated(cells["xm_hys_sink"], 25.5, 11.0)

    drawing.link(-1.3, tail_ends + [tails[0].end(1, -9), shift.end(0, -9)])
    drawing.leg(tails[0].strips[1][0], tails[0].strips[1][1], tails[-1].strips[1][2])
    drawing.link(-2.0, inp, [EDGE_LEFT])
    drawing.link(-2.7, inn, [EDGE_LEFT])
    drawing.port("inp", EDGE_LEFT, -2.0)
    drawing.port("inn", EDGE_LEFT, -2.7)
    for x, y in (tails[0].end(0, -9), sink.end(0, -9)):
        drawing.leg(x, vss_bottom, y)
    drawing.leg(tails[0].strips[0][0], tails[0].strips[0][1], second_tail.strips[0][1])

    drawing.leg(tails[0].gate[0], tails[0].gate[1], bias.gate[1])
    drawing.link(sink.gate[1], [sink.gate, (tails[0].gate[0], sink.gate[1])])
    drawing.link(26.1, [bias.end(1, 99), bias.gate, second_tail.gate], [EDGE_RIGHT])
    drawing.port("ibias", EDGE_RIGHT, 26.1)
    drawing.link(2.4, [shift.end(1, 99), shift.gate], [39.9, EDGE_RIGHT])
    drawing.port("icas", EDGE_RIGHT, 2.4)

    # OUTPUT STAGE
    # The mirror and output inverter NMOS sit above the bias column, their PMOS in a well of their own.
    mirror = mos("xm_mirror", 27.5, STAGE)
    pull = mos("xm_pull", 32.9, STAGE)
    out_n = mos("xm_out_n", 38.6, STAGE, contact=None)
    upper = STAGE + 4.2
    diode_up = mos("xm_diode_up", 27.3, upper, "bottom")
    copy_up = mos("xm_copy_up", 29.7, upper, "bottom")
    copy_down = mos("xm_copy_down", 32.1, upper, "bottom")
    diode_down = mos("xm_diode_down", 34.5, upper, "bottom")
    out_p = mos("xm_out_p", 38.0, upper, "bottom", contact=None)

    drawing.link(STAGE - 1.6, [second_tail.end(1, 99)], [26.9])
    drawing.link(STAGE - 0.9, [mirror.end(0, -9), pull.end(0, -9), out_n.end(0, -9)], [40.75])
    drawing.via1(40.75, STAGE - 0.9)
    drawing.leg(mirror.strips[0][0], second_tail.strips[0][2], mirror.strips[0][1])
    drawing.link(STAGE + 1.9, [mirror.gate, mirror.end(1, 99), pull.gate, copy_down.end(1, 0)])
    drawing.link(STAGE + 1.9, [out_n.end(1, 99), out_p.end(1, 0)], [EDGE_RIGHT])
    drawing.port("out", EDGE_RIGHT, STAGE + 1.9)
    drawing.link(STAGE + 2.5, [pull.end(1, 99), out_n.gate, copy_up.end(1, 0), out_p.gate])
    drawing.link(STAGE + 3.1, [diode_up.gate, diode_up.end(1, 0), copy_up.gate], [27.8])
    drawing.link(STAGE + 3.1, [copy_down.gate, diode_down.gate, diode_down.end(1, 0)], [31.4])
    for device in (diode_up, copy_up, copy_down, diode_down, out_p):
        x, y = device.end(0, 99)
        drawing.leg(x, y, vdd_island)

    # CASCODES, SECOND-STAGE PAIR, SENSE AND STEERING
    # The p side is drawn left of CENTRE and the n side is its mirror image.
    sense_p = mos("xm_sense_p", 2.6, ROW_UPPER + 8.0 - 0.3)
    cas_p = mos("xm_cas_p", 12.8, ROW_UPPER, "bottom")
    second_p = mos("xm_second_p", 15.2, ROW_UPPER)
    steer_p = mos("xm_steer_p", 17.6, ROW_UPPER + 7.5)
    steer_n = mos("xm_steer_n", mirrored(17.6, width["xm_steer_n"]), ROW_UPPER + 7.5)
    second_n = mos("xm_second_n", mirrored(15.2, width["xm_second_n"]), ROW_UPPER)
    cas_n = mos("xm_cas_n", mirrored(12.8, width["xm_cas_n"]), ROW_UPPER, "bottom")
    sense_n = mos("xm_sense_n", mirrored(2.6, width["xm_sense_n"]), ROW_UPPER + 8.0 - 0.3)

    drawing.link(45.8, drain_p + [cas_p.end(0, 0)])
    drawing.link(46.4, drain_n + [cas_n.end(1, 0)])
    drawing.link(47.0, [steer_p.end(0, 0), steer_n.end(1, 0), sink.end(1, 99)])
    drawing.link(47.6, [second_p.end(0, 0), second_n.end(1, 0)], [26.9])
    drawing.link(48.2, [second_p.end(1, 0)], [27.8])
    drawing.link(48.8, [second_n.end(0, 0)], [31.4])
    drawing.link(49.4, [cas_p.gate, cas_n.gate], [39.9])
    drawing.riser(26.9, STAGE - 1.6, 47.6)
    drawing.riser(27.8, STAGE + 3.1, 48.2)
    drawing.riser(31.4, STAGE + 3.1, 48.8)
    drawing.riser(39.9, 2.4, 49.4)

    # LOADS
    load_p = mos("xm_load_p", CENTRE - 0.5 - width["xm_load_p"], ROW_LOADS, "bottom", contact=1)
    load_n = mos("xm_load_n", CENTRE + 0.5, ROW_LOADS, "bottom", contact=0)
    drawing.link(59.5, [sense_p.end(0, 99), cas_p.end(1, 99), second_p.gate, steer_p.end(1, 99),
                        load_p.end(1, 0)])
    drawing.link(59.5, [steer_n.end(0, 99), second_n.gate, cas_n.end(0, 99), load_n.end(1, 0),
                        sense_n.end(1, 99)])
    drawing.link(60.1, [sense_p.end(1, 99), load_p.gate, load_n.gate, sense_n.end(0, 99)])
    drawing.link(60.7, [sense_p.gate, sense_n.gate], [37.5])
    drawing.link(61.3, [steer_p.gate], [17.2])
    drawing.link(61.3, [steer_n.gate], [21.0])
    for device in (load_p, load_n):
        for index in (0, 2):
            x, y = device.end(index, 99)
            drawing.leg(x, y, vdd_top)

    # SUPPLIES
    # The island's well tie reaches the loads' tie on one Metal3 riser, tapped for the sense gates.
    drawing.via1(37.5, vdd_island)
    drawing.riser(37.5, vdd_island, vdd_top)
    drawing.via2(37.5, 60.7)
    drawing.via1(37.5, vdd_top)
    drawing.track(vdd_top, 37.5, EDGE_RIGHT)
    drawing.port("vdd", EDGE_RIGHT, vdd_top)
    drawing.cell.add(gdstk.Label("vss", (20.0, vss_bottom), layer=LABEL[0], texttype=LABEL[1]))
    drawing.ports["vss"] = (20.0, vss_bottom)

    # HYSTERESIS INVERTERS
    invert_p = mos("xm_invert_p", 15.4, ROW_INVERT_P)
    restore_p = mos("xm_restore_p", 19.6, ROW_INVERT_P)
    invert_n = mos("xm_invert_n", 15.4, ROW_INVERT_N, "bottom")
    restore_n = mos("xm_restore_n", 19.6, ROW_INVERT_N, "bottom")
    drawing.link(79.4, [invert_p.gate, invert_n.gate], [EDGE_RIGHT])
    drawing.port("hys", EDGE_RIGHT, 79.4)
    drawing.link(80.0, [invert_p.end(1, 99), invert_n.end(1, 0), restore_p.gate, restore_n.gate], [21.0])
    drawing.link(80.6, [restore_p.end(1, 99), restore_n.end(1, 0)], [17.2])
    drawing.riser(17.2, 61.3, 80.6)
    drawing.riser(21.0, 61.3, 80.0)
    for device in (invert_p, restore_p):
        x, y = device.end(0, 0)
        drawing.leg(x, vdd_top, y)
    for device in (invert_n, restore_n):
        x, y = device.end(0, 99)
        drawing.leg(x, y, vss_top)
    return drawing


def place(cell, pcells, origin=(0.0, 0.0)):
    """Adds the drawn comparator to `cell` at `origin`; returns its port positions there."""
    drawing = draw(pcells)
    cell.add(gdstk.Reference(drawing.cell, origin))
    return {net: (x + origin[0], y + origin[1]) for net, (x, y) in drawing.ports.items()}


if __name__ == "__main__":
    folder = sys.argv[1]
    pcells = {cell.name: cell for cell in gdstk.read_gds(os.path.join(folder, "pcells.gds")).cells}
    top = draw(pcells).cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(os.path.join(folder, "comparator.gds"))
