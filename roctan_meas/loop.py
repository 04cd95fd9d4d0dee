"""Phase margins of both channel amplifiers inside the converter, at the loop bench's settled angles."""

import math
import re

from roctan_meas import side_deck
from roctan_meas.transitions import RecordError

DECK = side_deck.ROOT / "benches" / "loop_ac.sp"

# The angles that benches/loop.sp settles. At 3 degrees S is the smaller magnitude, next to its
# sign edge, and C the larger; at 47 degrees C is the smaller, just past the octant edge; at
# 86 degrees C is the smaller, next to its sign edge, and S the larger.
ANGLES = (3, 47, 86)
AMPLIFIERS = ("s", "c")
LOOPS = ("dm", "cm")

# The loop run's operating point must keep every node that settled within RAIL of a rail on
# the same side of mid-rail: the bits, the lockouts and the latches.
RAIL = 0.02

# ngspice's notes when Newton fails from the settled state and it falls back to gmin or source
# stepping or to a transient operating point.
FALLBACK = re.compile(r"gmin stepping|source stepping|Transient op started")

_IC = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def read_settled(path):
    """Node voltages that wrnodev wrote, as a dict of node to volts."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = _IC.match(line.strip())
        if not found:
            raise RecordError(f"{path}: unparsed line {line!r}")
        try:
            values[found.group(1)] = float(found.group(2))
        except ValueError as error:
            raise RecordError(f"{path}: unparsed value in {line!r}") from error
    if not values:
        raise RecordError(f"{path}: no node voltages")
    return values


def nodeset_lines(values):
    """A nodeset of every settled node but the resistors' thermal nodes, which sit at zero."""
    return [f".nodeset v({node})={value:.9g}\n" for node, value in values.items() if not node.endswith(".dt")]


def expected_state(degrees):
    """Bits s, c, m at a sensor angle: the signs of S and C, and |S| > |C|."""
    phase = math.radians(degrees)
    return {"bit_s": int(math.sin(phase) > 0), "bit_c": int(math.cos(phase) > 0),
            "bit_m": int(abs(math.sin(phase)) > abs(math.cos(phase)))}


def check_state(output, settled, operating, degrees):
    """Raise unless the loop run's operating point holds the settled state and the fold routes it."""
    if FALLBACK.search(output):
        raise RecordError(f"at {degrees} deg Newton did not converge from the settled state")
    for name, want in expected_state(degrees).items():
        if side_deck.printed(output, name) != want:
            raise RecordError(f"at {degrees} deg {name} reads {side_deck.printed(output, name):g}, not {want}")
    supply = settled.get("vdd")
    if not supply:
        raise RecordError(f"no settled supply at {degrees} deg")
    for node, value in settled.items():
        if RAIL * supply < value < (1 - RAIL) * supply:
            continue
        if node not in operating:
            raise RecordError(f"no operating voltage of {node} at {degrees} deg")
        if (operating[node] > supply / 2) != (value > supply / 2):
            raise RecordError(f"at {degrees} deg the operating point left the settled state: {node} "
                              f"settled at {value:.3g} V and reads {operating[node]:.3g} V")
    sine, cosine = abs(side_deck.printed(output, "sine_mv")), abs(side_deck.printed(output, "cosine_mv"))
    smaller, larger = sorted((sine, cosine))
    f1, f2 = side_deck.printed(output, "f1_mv"), side_deck.printed(output, "f2_mv")
    # The fold passes the smaller magnitude to f1 and the larger to f2, each within a few mV.
    if abs(f1 - smaller) >= abs(f1 - larger) or abs(f2 - larger) >= abs(f2 - smaller):
        raise RecordError(f"at {degrees} deg the fold gives f1 {f1:.2f} and f2 {f2:.2f} mV for "
                          f"magnitudes {smaller:.2f} and {larger:.2f} mV")


def margins(folder):
    """Margin (deg) and unity-gain frequency (MHz) of every loop, keyed (loop, amplifier, angle)."""
    found = {}
    for degrees in ANGLES:
        path = folder / f"settled_{degrees}.ic"
        if not path.exists():
            raise RecordError(f"the bench did not settle at {degrees} deg (no {path.name}), see its run.log")
        settled = read_settled(path)
        extra = [f".param angle_deg={degrees} settle_cap=0\n"] + nodeset_lines(settled)
        work, output = side_deck.run_netlist(folder, f"loop_{degrees}", DECK, extra)
        check_state(output, settled, read_settled(work / "operating.ic"), degrees)
        for loop in LOOPS:
            for amplifier in AMPLIFIERS:
                found[loop, amplifier, degrees] = (side_deck.printed(output, f"pm_{loop}_{amplifier}"),
                                                   side_deck.printed(output, f"ugf_{loop}_{amplifier}"))
    return found


def worst(found, loop):
    """The key and figures of the loop's smallest margin."""
    key = min((key for key in found if key[0] == loop), key=lambda key: found[key][0])
    return key, found[key]
