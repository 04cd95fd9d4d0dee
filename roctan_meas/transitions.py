"""Transition angles, order, DNL and INL of a recorded converter turn."""

import numpy as np

CODES = 64
LSB_DEG = 360.0 / CODES


class RecordError(ValueError):
    """A record that cannot give a figure."""


# READING

def read_record(path):
    """Time, sensor angle, supply and code bits of an ngspice wrdata file (wr_vecnames, wr_singlescale)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
        header = lines[0].split() if lines else []
        rows = [line.split() for line in lines[1:]]
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    wanted = ["time", "angle", "vdd"] + [f"code{bit}" for bit in range(6)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RecordError(f"{path}: the header lacks {', '.join(missing)}")
    if not rows:
        raise RecordError(f"{path}: no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: a sample is not a number ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a sample is not finite")
    columns = {name: table[:, names.index(name)] for name in wanted}
    bits = np.stack([columns[f"code{bit}"] for bit in range(6)])
    return columns["time"], columns["angle"], columns["vdd"], bits


def decode(supply, bits):
    """Code at each sample, and whether every bit is settled (below 0.3 or above 0.7 of the supply)."""
    ratio = bits / supply
    settled = np.all((ratio < 0.3) | (ratio > 0.7), axis=0)
    weights = (1 << np.arange(bits.shape[0]))[:, None]
    return np.sum((ratio > 0.5) * weights, axis=0), settled


# ONE TURN

def last_turn(angle, code):
    """Angle and code over the last whole turn of the record, and the direction of turn."""
    if len(angle) < 2 or abs(angle[-1] - angle[0]) < 360.0:
        span = abs(angle[-1] - angle[0]) / 360.0 if len(angle) > 1 else 0.0
        raise RecordError(f"the record covers {span:.3f} of a turn, and a whole one is needed")
    direction = 1 if angle[-1] > angle[0] else -1
    keep = direction * (angle[-1] - angle) <= 360.0
    return angle[keep], code[keep], direction


def codes_in_order(code, direction):
    """64 when the turn, repeats collapsed, is 64 steps of one code each way; else the longest run in order."""
    collapsed = code[np.r_[True, np.diff(code) != 0]]
    steps = np.mod(np.diff(collapsed), CODES)
    good = steps == np.mod(direction, CODES)
    longest = run = 0
    for step_ok in good:
        run = run + 1 if step_ok else 0
        longest = max(longest, run)
    return min(longest, CODES)


def transition_angles(angle, code, direction):
    """theta_k, the angle of the boundary between codes k-1 and k, from its first crossing in the turn."""
    change = np.flatnonzero(np.diff(code) != 0)
    theta = np.full(CODES, np.nan)
    for index in change:
        before, after = int(code[index]), int(code[index + 1])
        upper = after if direction > 0 else before
        lower = before if direction > 0 else after
        if np.mod(upper - lower, CODES) != 1 or not np.isnan(theta[upper]):
            continue
        theta[upper] = 0.5 * (angle[index] + angle[index + 1])
    missing = np.flatnonzero(np.isnan(theta))
    if missing.size:
        raise RecordError(f"no crossing into {len(missing)} of the 64 boundaries (first: {missing[0]})")
    return theta


# FIGURES

def wrap(value):
    """Into (-32, 32] LSB."""
    return CODES / 2 - np.mod(CODES / 2 - value, CODES)


def transition_errors(theta):
    """e_k with the circular mean removed, in LSB."""
    error = wrap((theta - np.arange(CODES) * LSB_DEG) / LSB_DEG)
    phase = 2 * np.pi * error / CODES
    mean = CODES / (2 * np.pi) * np.arctan2(np.mean(np.sin(phase)), np.mean(np.cos(phase)))
    return wrap(error - mean)


def worst_transition_error(theta):
    return float(np.max(np.abs(transition_errors(theta))))


def code_widths(theta):
    """Width of each code k, from theta_k to theta_k+1, in LSB."""
    error = transition_errors(theta)
    return 1.0 + wrap(np.roll(error, -1) - error)


def worst_dnl(theta):
    return float(np.max(np.abs(code_widths(theta) - 1.0)))


# TURN FIGURES

def turn_figures(path):
    """Figures of the last whole turn in a record, and the reasons for any that cannot be given."""
    time, angle, supply, bits = read_record(path)
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    code, settled = decode(supply, bits)
    angle, code, direction = last_turn(angle[settled], code[settled])
    figures = {"codes_in_order": codes_in_order(code, direction)}
    missed = []
    try:
        theta = transition_angles(angle, code, direction)
    except RecordError as error:
        missed.append(f"transition_error_lsb and dnl_lsb not measured: {error}")
    else:
        figures["transition_error_lsb"] = worst_transition_error(theta)
        figures["dnl_lsb"] = worst_dnl(theta)
    return figures, missed
