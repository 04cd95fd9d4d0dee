"""Transition angles of the converter from its block parameters, and the DNL and INL they give."""

import dataclasses
import math
import pathlib

import numpy as np
from scipy.optimize import brentq

from roctan_meas.transitions import CODES, LSB_DEG, code_widths, transition_errors, wrap

ROOT = pathlib.Path(__file__).resolve().parents[1]
LADDER = ROOT / "ip" / "ladder.sp"

OCTANT = math.pi / 4
TAPS = 7

# STRING
PIECE_WIDTH = "2u"
PIECE_HEAD_OHM = 35.0          # rppd piece at tt, 2 um wide
PIECE_OHM_PER_UM = 129.22
END_RESISTANCE_OHM = 600.0     # two fold gates and the amplifier output, nominal

# OCTANT LOGIC
# Held (s, c, m) of each octant. Parameter arrays of the ten comparators run t1 to t7, then s, c, m.
OCTANT_BITS = ((1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0), (0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0))
COMPARATORS = tuple(f"t{k}" for k in range(1, TAPS + 1)) + ("s", "c", "m")
SIGN_S, SIGN_C, MAGNITUDE = 7, 8, 9


# TAP RATIOS

def segment_resistances(path=LADDER):
    """Resistance (Ohm) of the eight segments of string A and of string B, counted from the f1 end."""
    strings = {"a": np.zeros(TAPS + 1), "b": np.zeros(TAPS + 1)}
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) < 5 or words[4] != "rppd":
            continue
        params = dict(word.split("=") for word in words[5:])
        if params.get("w") != PIECE_WIDTH:
            raise ValueError(f"{path}: {words[0]} is not {PIECE_WIDTH} wide, so its resistance is unknown here")
        segment = int(words[0][3:].split("_")[0])
        strings[words[0][2]][segment - 1] += PIECE_HEAD_OHM + PIECE_OHM_PER_UM * float(params["l"].rstrip("u"))
    if not all(np.all(segments > 0) for segments in strings.values()):
        raise ValueError(f"{path}: a segment of string A or B is missing")
    return strings["a"], strings["b"]


def tap_ratios(segments, end_resistance=END_RESISTANCE_OHM):
    """x of each tap of one string, seen from the amplifier outputs."""
    below = end_resistance + np.cumsum(segments)[:TAPS]
    return below / (np.sum(segments) + 2 * end_resistance)


def design_ratios(path=LADDER):
    """x_k of the drawn strings. The tap pair's difference sees the mean of the two strings' ratios."""
    string_A, string_B = segment_resistances(path)
    return (tap_ratios(string_A) + tap_ratios(string_B)) / 2


def ratio_at(phi):
    """Tap ratio that crosses zero at folded angle phi (rad)."""
    return math.sin(phi) / (math.sin(phi) + math.cos(phi))


# CONVERTER

@dataclasses.dataclass
class Converter:
    """One converter at one amplitude, in volts and seconds."""

    amplitude_S: float = 0.2          # peak differential at the amplifier outputs
    amplitude_C: float = 0.2
    offset_S: float = 0.0             # amplifier offsets at the outputs
    offset_C: float = 0.0
    x: np.ndarray = dataclasses.field(default_factory=design_ratios)
    dx: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(TAPS))
    Vos: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(len(COMPARATORS)))
    Vhys: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(len(COMPARATORS)))  # trip up less trip down
    tau: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(len(COMPARATORS)))
    Vn: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(CODES))  # noise at each crossing


def channels(phi, p):
    S = p.amplitude_S * math.sin(phi) + p.offset_S
    C = p.amplitude_C * math.cos(phi) + p.offset_C
    return S, C


def magnitudes(phi, octant, p):
    """|S| and |C| as the abs stage passes them under the octant's held s and c."""
    S, C = channels(phi, p)
    s, c, _ = OCTANT_BITS[octant]
    return (S if s else -S), (C if c else -C)


def folded(phi, octant, p):
    """F1 and F2, routed by the octant's held m."""
    magnitude_S, magnitude_C = magnitudes(phi, octant, p)
    if OCTANT_BITS[octant][2]:
        return magnitude_C, magnitude_S
    return magnitude_S, magnitude_C


def fine_input(phi, octant, k, p):
    F1, F2 = folded(phi, octant, p)
    return F1 - (p.x[k - 1] + p.dx[k - 1]) * (F1 + F2)


def edge_input(phi, octant, p):
    """Input of the comparator that sets the edge where the octant begins.

    The magnitude comparator sees half of |S| - |C| at the subtraction pair's midpoints.
    """
    if octant % 2:
        magnitude_S, magnitude_C = magnitudes(phi, octant, p)
        return (magnitude_S - magnitude_C) / 2
    S, C = channels(phi, p)
    return S if octant % 4 == 0 else C


# TRANSITIONS
# Transition n is the boundary between codes n - 1 and n. It lies in octant n // 8, at its start
# edge when n % 8 is 0 and otherwise at fine comparator n % 8, counted backwards in odd octants.

def comparator_of(n):
    octant, step = divmod(n, 8)
    if step == 0:
        if octant % 2:
            return MAGNITUDE
        return SIGN_S if octant % 4 == 0 else SIGN_C
    return (step if octant % 2 == 0 else 8 - step) - 1


def rising(n):
    """True where a forward turn takes the comparator of transition n from 0 to 1."""
    octant, step = divmod(n, 8)
    if step:
        return octant % 2 == 0
    bit = {SIGN_S: 0, SIGN_C: 1, MAGNITUDE: 2}[comparator_of(n)]
    return OCTANT_BITS[octant][bit] > OCTANT_BITS[octant - 1][bit]


def comparator_input(n, p):
    """The input of the comparator of transition n as a function of phi."""
    octant, step = divmod(n, 8)
    if step == 0:
        return lambda phi: edge_input(phi, octant, p)
    k = comparator_of(n) + 1
    return lambda phi: fine_input(phi, octant, k, p)


def transition_angle(n, p, rotation_hz):
    """theta_n (deg) for a turn at rotation_hz, negative when turning backwards.

    The comparator trips where its input reaches Vos + dir * Vhys / 2, with dir = +1 when the
    turn raises its input, and then lags by its delay.
    """
    comparator = comparator_of(n)
    direction = 1 if rotation_hz > 0 else -1
    dir = direction if rising(n) else -direction
    level = p.Vos[comparator] + p.Vn[n] + dir * p.Vhys[comparator] / 2
    function = comparator_input(n, p)

    # Every input is a sinusoid of phi under the octant's held bits, so it has one root within
    # half an octant of the ideal angle, also where the mismatch moves the octant edges.
    ideal = math.radians(n * LSB_DEG)
    phi = brentq(lambda phi: function(phi) - level, ideal - OCTANT / 2, ideal + OCTANT / 2, xtol=1e-12)
    omega = 2 * math.pi * rotation_hz
    return math.degrees(phi + omega * p.tau[comparator])


def transition_angles(p, rotation_hz=1000.0):
    """The 64 transition angles (deg), numbered and placed as the turn's extractor places them."""
    return np.array([transition_angle(n, p, rotation_hz) for n in range(CODES)])


# FIGURES

def dnl(theta):
    """Width of each code less one LSB, taken cyclically, as the linearity bench reads it."""
    return code_widths(theta) - 1.0


def inl(theta):
    """e_k less its circular mean (LSB), as the linearity bench reads it."""
    return transition_errors(theta)


def worst_dnl(theta):
    return float(np.max(np.abs(dnl(theta))))


def worst_inl(theta):
    return float(np.max(np.abs(inl(theta))))


def rms_difference(theta, reference):
    """rms of the 64 angle differences (LSB). No common term is removed."""
    difference = wrap((np.asarray(theta) - np.asarray(reference)) / LSB_DEG)
    return float(np.sqrt(np.mean(difference ** 2)))
