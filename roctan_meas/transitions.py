"""Transition angles, order, DNL and INL of a recorded converter turn."""

import numpy as np

CODES = 64
LSB_DEG = 360.0 / CODES


class RecordError(ValueError):
    """A record that cannot give a figure."""


# READING

def read_signals(path, names):
    """Times in seconds and the value of each named one-bit signal after each time, from a VCD.

    Each value is one of 0, 1 and x (z reads as x). Every name must be declared once.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error
    words = text.split()
    try:
        unit = words.index("$timescale")
        scale = _timescale(words[unit + 1:words.index("$end", unit)])
    except (ValueError, KeyError) as error:
        raise RecordError(f"{path}: no valid $timescale") from error
    column = {}
    for index, word in enumerate(words):
        if word == "$var" and index + 4 < len(words) and words[index + 4] in names:
            if words[index + 2] != "1":
                raise RecordError(f"{path}: {words[index + 4]} is not one bit wide")
            column[words[index + 3]] = names.index(words[index + 4])
    if sorted(column.values()) != list(range(len(names))):
        raise RecordError(f"{path}: the VCD does not hold each of {', '.join(names)} once")
    try:
        body = words[words.index("$enddefinitions") + 2:]
    except ValueError as error:
        raise RecordError(f"{path}: no $enddefinitions") from error

    value = ["x"] * len(names)
    times, states = [], []
    now = None
    comment = False
    for word in body:
        if comment or word == "$comment":
            comment = word != "$end"
            continue
        if word in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if word.startswith("#"):
            try:
                stamp = int(word[1:]) * scale
            except ValueError as error:
                raise RecordError(f"{path}: bad time {word!r}") from error
            if now is not None and stamp < now:
                raise RecordError(f"{path}: time goes back at {word}")
            if now is not None:
                times.append(now)
                states.append("".join(value))
            now = stamp
            continue
        if word[0] not in "01xXzZ":
            raise RecordError(f"{path}: unreadable change {word!r}")
        if word[1:] in column:
            value[column[word[1:]]] = word[0] if word[0] in "01" else "x"
        if now is None:
            now = 0.0
    if now is not None:
        times.append(now)
        states.append("".join(value))
    if not times:
        raise RecordError(f"{path}: no events")
    return np.array(times), states


def read_vcd(path):
    """Event times in seconds and the code after each, from a VCD of code0 to code5.

    An event that leaves any bit unknown gives the code -1.
    """
    time, states = read_signals(path, [f"code{bit}" for bit in range(6)])
    return time, np.array([_code(state) for state in states])


def _timescale(words):
    text = "".join(words)
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    number = text.rstrip("munpfs")
    return float(number) * units[text[len(number):]]


def _code(state):
    if any(bit not in "01" for bit in state):
        return -1
    return sum(1 << bit for bit, level in enumerate(state) if level == "1")


def read_fields(path):
    """The words of a parameter file that a deck writes."""
    try:
        return open(path).read().split()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error


def read_numbers(path, names):
    """The numbers of a one-line parameter file that a deck writes, one for each name."""
    fields = read_fields(path)
    try:
        if len(fields) != len(names):
            raise ValueError
        return [float(field) for field in fields]
    except ValueError as error:
        raise RecordError(f"{path}: expected {', '.join(names)}") from error


def read_clock(path):
    """The encoder clock in Hz that a deck wrote."""
    clock_hz, = read_numbers(path, ("clock_hz",))
    if clock_hz <= 0:
        raise RecordError(f"{path}: the clock must be positive")
    return clock_hz


def read_turn_params(path):
    """Start angle (deg), rotation frequency (Hz, negative when turning backwards) and stop time (s)."""
    start_deg, rotation_hz, stop_s = read_numbers(path, ("start_deg", "rotation_hz", "stop_s"))
    if rotation_hz == 0 or stop_s <= 0:
        raise RecordError(f"{path}: the rotation frequency and the stop time must be non-zero")
    return start_deg, rotation_hz, stop_s


# ONE TURN

def last_turn(time, code, rotation_hz, stop_s, start_deg=0.0):
    """Angle of each code event over the last whole turn before stop_s, the code in force
    when the turn starts included, and the direction of turn."""
    period = 1.0 / abs(rotation_hz)
    begin = stop_s - period
    if begin < 0 or time[0] > begin:
        covered = (stop_s - time[0]) / period
        raise RecordError(f"the record covers {covered:.3f} of a turn, and a whole one is needed")
    before = np.flatnonzero(time <= begin)[-1]
    inside = np.flatnonzero((time > begin) & (time <= stop_s))
    times = np.r_[begin, time[inside]]
    codes = np.r_[code[before], code[inside]]
    if np.any(codes < 0):
        raise RecordError("a code bit is unknown during the turn")
    angle = start_deg + 360.0 * rotation_hz * times
    return angle, codes, (1 if rotation_hz > 0 else -1)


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
    """theta_k, the angle of the boundary between codes k-1 and k, from its first crossing in the turn.
    angle[i] is where code[i] begins."""
    change = np.flatnonzero(np.diff(code) != 0)
    theta = np.full(CODES, np.nan)
    for index in change:
        before, after = int(code[index]), int(code[index + 1])
        upper = after if direction > 0 else before
        lower = before if direction > 0 else after
        if np.mod(upper - lower, CODES) != 1 or not np.isnan(theta[upper]):
            continue
        theta[upper] = angle[index + 1]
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

def load_turn(vcd_path, params_path):
    """Angle and code over the last whole turn of a deck's record, and the direction of turn."""
    start_deg, rotation_hz, stop_s = read_turn_params(params_path)
    time, code = read_vcd(vcd_path)
    return last_turn(time, code, rotation_hz, stop_s, start_deg)


def turn_figures(vcd_path, params_path):
    """Figures of the last whole turn in a record, and the reasons for any that cannot be given."""
    angle, code, direction = load_turn(vcd_path, params_path)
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
