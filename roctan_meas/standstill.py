"""Code changes of a sensor that stops just past the sign edge from code 63 to code 0."""

import numpy as np

from roctan_meas.transitions import RecordError, read_numbers

HOLDS_AFTER_STOP = 4


def read_params(path):
    """Settling time, hold time and the time spent stopped at the end of the run, in seconds."""
    return read_numbers(path, ("settle_s", "hold_s", "stopped_s"))


def extra_changes(time, code, settle_s, hold_s, stopped_s):
    """Code changes after settling beyond the one expected from 63 to 0."""
    if stopped_s < HOLDS_AFTER_STOP * hold_s * 0.99:
        raise RecordError(f"the sensor stood still for {stopped_s * 1e6:.1f} us, "
                          f"less than {HOLDS_AFTER_STOP} holds of {hold_s * 1e6:.1f} us")
    before = np.flatnonzero(time <= settle_s)
    if before.size == 0:
        raise RecordError("the record starts after the settling time")
    codes = np.r_[code[before[-1]], code[time > settle_s]]
    if np.any(codes < 0):
        raise RecordError("a code bit is unknown after settling")
    changes = codes[np.r_[True, np.diff(codes) != 0]]
    if changes.size < 2:
        raise RecordError("no code changed, so the sign edge was not crossed")
    if changes[0] != 63 or changes[1] != 0:
        raise RecordError(f"the first change runs from {changes[0]} to {changes[1]}, not from 63 to 0")
    return changes.size - 2
