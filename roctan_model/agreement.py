"""Model against transistors: block parameters fitted in place from a linearity turn, and the rms
difference of the model's transition angles from the turn's."""

import math
import pathlib
import re

import numpy as np

from roctan_meas import side_deck
from roctan_meas.transitions import RecordError
from roctan_model.model import COMPARATORS, MAGNITUDE, SIGN_C, SIGN_S, TAPS, Converter

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK_DECK = ROOT / "benches" / "comparator_turn.sp"

FOLD_NODES = ("xdut.sp", "xdut.sn", "xdut.cp", "xdut.cn", "xdut.f1p", "xdut.f1n", "xdut.f2p", "xdut.f2n")
TAP_NODES = tuple(f"xdut.xcore.{side}{k}" for side in "ab" for k in range(1, TAPS + 1))
EDGE_GUARD_DEG = 2.0     # fold switching left out of the ratio fit
# A comparator edge waits 0 to 1 clock for the first synchroniser edge, then one clock each in
# the second stage and the output register.
ENCODER_LATENCY_CLOCKS = 2.5


# RECORDS

def read_columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from error
    if not header or header[0] != "time" or data.shape[1] != len(header):
        raise RecordError(f"{path}: not a wrdata record with vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def turn_window(time, start_deg, rotation_hz, stop_s):
    """Sensor angle (deg) and the samples of the last whole turn."""
    inside = time >= stop_s - 1.0 / abs(rotation_hz) - 1e-12
    if np.count_nonzero(inside) < 200:
        raise RecordError("fewer than 200 saved points in the last turn")
    return start_deg + 360.0 * rotation_hz * time, inside


# IN-PLACE FIT

def fit_channel(phi_deg, value):
    """Amplitude along sin(phi), quadrature term and offset of one channel (V)."""
    phi = np.radians(phi_deg)
    basis = np.column_stack([np.sin(phi), np.cos(phi), np.ones_like(phi)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return in_phase, quadrature, offset


def fold_inputs(S, C, F1, F2):
    """F1 and F2 as the model forms them from S and C, the routing read from the fold outputs.

    Each fold output is matched to the nearest of |S| and |C| with the abs stage's sign; where the
    candidates are near each other the fold is switching, and either choice gives the same value.
    """
    magnitude_S, magnitude_C = np.abs(S), np.abs(C)
    swapped = np.abs(F1 - magnitude_C) + np.abs(F2 - magnitude_S) < np.abs(F1 - magnitude_S) + np.abs(F2 - magnitude_C)
    return np.where(swapped, magnitude_C, magnitude_S), np.where(swapped, magnitude_S, magnitude_C)


def fit_ratios(phi_deg, S, C, F1, F2, taps):
    """x_k + dx_k of each tap, from the tap pair's difference D = F1 - x (F1 + F2) over the turn.

    F1 and F2 are the amplifier outputs folded, so the ratio includes the fold gates. Points within
    EDGE_GUARD_DEG of an octant edge are left out.
    """
    folded_1, folded_2 = fold_inputs(S, C, F1, F2)
    edge = np.abs(((phi_deg + 22.5) % 45.0) - 22.5)
    keep = edge > EDGE_GUARD_DEG
    total = (folded_1 + folded_2)[keep]
    ratios = []
    for difference in taps:
        residue = (folded_1 - difference)[keep]
        ratios.append(float(np.dot(residue, total) / np.dot(total, total)))
    return np.array(ratios)


def fit_turn(folder, start_deg, rotation_hz, stop_s):
    """Amplitudes, offsets and tap ratios of the converter in its own turn."""
    time, nodes = read_columns(folder / "nodes.dat", FOLD_NODES + TAP_NODES)
    phi_deg, inside = turn_window(time, start_deg, rotation_hz, stop_s)
    phi_deg = phi_deg[inside]
    S = (nodes["xdut.sp"] - nodes["xdut.sn"])[inside]
    C = (nodes["xdut.cp"] - nodes["xdut.cn"])[inside]
    F1 = (nodes["xdut.f1p"] - nodes["xdut.f1n"])[inside]
    F2 = (nodes["xdut.f2p"] - nodes["xdut.f2n"])[inside]
    taps = [(nodes[f"xdut.xcore.a{k}"] - nodes[f"xdut.xcore.b{k}"])[inside] for k in range(1, TAPS + 1)]

    amplitude_S, quadrature_S, offset_S = fit_channel(phi_deg, S)
    amplitude_C, quadrature_C, offset_C = fit_channel(phi_deg + 90.0, C)
    return {
        "amplitude_S": amplitude_S, "amplitude_C": amplitude_C,
        "offset_S": offset_S, "offset_C": offset_C,
        "phase_S_deg": math.degrees(math.atan2(-quadrature_S, amplitude_S)),
        "phase_C_deg": math.degrees(math.atan2(-quadrature_C, amplitude_C)),
        "ratios": fit_ratios(phi_deg, S, C, F1, F2, taps),
    }


# COMPARATOR BLOCK RUN

def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at_time(time, value, when):
    return np.interp(when, time, value)


def comparator_parameters(record, supply):
    """Vos, Vhys (full width) and tau of a fine and an octant comparator from the block run.

    The first rise and fall are at the tap slew, the second ten times slower give the static trips.
    tau is the mean of the rising and falling delays from the static trip to mid-rail.
    """
    time, columns = read_columns(record, ("ramp", "out_tied", "out_low", "out_high"))
    ramp = columns["ramp"]

    def edges(name):
        rises = crossings(time, columns[name], supply / 2, True)
        falls = crossings(time, columns[name], supply / 2, False)
        if len(rises) != 2 or len(falls) != 2:
            raise RecordError(f"{record}: {name} crossed mid-rail {len(rises)} and {len(falls)} times, 2 each expected")
        return rises, falls

    def delay(when, level, rising):
        ramp_time = crossings(time, ramp, level, rising)
        before = ramp_time[ramp_time < when]
        if not before.size:
            raise RecordError(f"{record}: the ramp never crossed {level * 1e3:.3f} mV before its trip")
        return when - before[-1]

    rises, falls = edges("out_tied")
    trip_up, trip_down = at_time(time, ramp, rises[1]), at_time(time, ramp, falls[1])
    fine = (
        (trip_up + trip_down) / 2,
        trip_up - trip_down,
        (delay(rises[0], trip_up, True) + delay(falls[0], trip_down, False)) / 2,
    )

    low_rises, low_falls = edges("out_low")
    high_rises, high_falls = edges("out_high")
    held_low = (at_time(time, ramp, low_rises[1]) + at_time(time, ramp, low_falls[1])) / 2
    held_high = (at_time(time, ramp, high_rises[1]) + at_time(time, ramp, high_falls[1])) / 2
    octant = (
        (held_low + held_high) / 2,
        held_low - held_high,
        (delay(low_rises[0], held_low, True) + delay(high_falls[0], held_high, False)) / 2,
    )
    return fine, octant


def run_block(folder, tap_slew):
    """Simulate the comparators at the turn's corner and mode in a folder of their own."""
    work, _ = side_deck.run(folder, "comparator_turn", BLOCK_DECK, [f".param tap_slew={tap_slew:.6g}\n"])
    return work / "comparator_turn.dat"


def supply_of(run_deck):
    for line in open(run_deck):
        match = re.match(r"\.param\s+vdd\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise RecordError(f"{run_deck}: no vdd in the header")


# CONVERTER

def tap_slew(amplitude, rotation_hz):
    """Mean slope of a fine tap difference at its trip, A omega / (sin + cos), over the seven taps."""
    angles = [math.radians(k * 45.0 / 8) for k in range(1, TAPS + 1)]
    omega = 2 * math.pi * abs(rotation_hz)
    return float(np.mean([amplitude * omega / (math.sin(phi) + math.cos(phi)) for phi in angles]))


def converter(fit, fine, octant, latency_s=0.0):
    """The model converter of a turn, every comparator's delay lengthened by the encoder's latency."""
    Vos = np.zeros(len(COMPARATORS))
    Vhys = np.zeros(len(COMPARATORS))
    tau = np.zeros(len(COMPARATORS))
    Vos[:TAPS], Vhys[:TAPS], tau[:TAPS] = fine
    for index in (SIGN_S, SIGN_C, MAGNITUDE):
        Vos[index], Vhys[index], tau[index] = octant
    tau += latency_s
    return Converter(
        amplitude_S=fit["amplitude_S"], amplitude_C=fit["amplitude_C"],
        offset_S=fit["offset_S"], offset_C=fit["offset_C"],
        x=fit["ratios"], dx=np.zeros(TAPS), Vos=Vos, Vhys=Vhys, tau=tau,
    )


def describe(fit, fine, octant):
    lines = [
        f"model_amplitude_s_mv = {fit['amplitude_S'] * 1e3:.5g}",
        f"model_amplitude_c_mv = {fit['amplitude_C'] * 1e3:.5g}",
        f"model_offset_s_mv = {fit['offset_S'] * 1e3:.4g}",
        f"model_offset_c_mv = {fit['offset_C'] * 1e3:.4g}",
        f"model_phase_s_deg = {fit['phase_S_deg']:.3g}",
        f"model_phase_c_deg = {fit['phase_C_deg']:.3g}",
    ]
    lines += [f"model_ratio_{k}_ppm = {ratio * 1e6:.6g}" for k, ratio in enumerate(fit["ratios"], 1)]
    for name, (Vos, Vhys, tau) in (("fine", fine), ("octant", octant)):
        lines += [f"model_{name}_offset_mv = {Vos * 1e3:.4g}", f"model_{name}_hyst_mv = {Vhys * 1e3:.4g}",
                  f"model_{name}_delay_ns = {tau * 1e9:.4g}"]
    return lines
