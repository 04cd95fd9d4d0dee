"""Codes read through the encoder's pins in held comparator states."""

import numpy as np

from roctan_meas.transitions import RecordError, read_fields


def read_params(path):
    """Reset release, hold of each state and clock period in seconds, then the expected codes."""
    fields = read_fields(path)
    if len(fields) < 4:
        raise RecordError(f"{path}: expected release, hold, period and at least one code")
    try:
        release, hold, period = (float(field) for field in fields[:3])
        expected = [int(field) for field in fields[3:]]
    except ValueError as error:
        raise RecordError(f"{path}: release, hold and period must be numbers and the codes whole numbers") from error
    if hold <= 2 * period or any(not 0 <= code < 64 for code in expected):
        raise RecordError(f"{path}: a hold of two periods or less, or a code outside 0 to 63")
    return release, hold, period, expected


def code_errors(time, code, release, hold, period, expected):
    """States whose code, read one clock period before the state ends, differs from the expected one.

    An unknown bit at the read reads as a wrong code.
    """
    reads = release + (np.arange(len(expected)) + 1) * hold - period
    if time.size == 0 or time[0] > release:
        raise RecordError("the record starts after the reset release")
    index = np.searchsorted(time, reads, side="right") - 1
    read = code[index]
    return int(np.count_nonzero(read != np.array(expected))), read
