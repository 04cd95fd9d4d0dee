import numpy as np

SUPPLY_FRACTION = 0.95
SETTLE_BAND = 0.05
REFERENCE_TOLERANCE = 0.05
REFERENCE_RANGE = (0.5, 2.0)
MIN_RECORD_AFTER_SUPPLY = 200e-6
COLUMNS = ("time", "supply", "current", "reference")


class SettleError(ValueError):
    pass


def load_record(path):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text:
                    continue
                fields = text.replace(",", " ").split()
                if len(fields) != len(COLUMNS):
                    raise SettleError(f"{path}:{number}: expected {', '.join(COLUMNS)}, got {len(fields)} fields")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise SettleError(f"{path}:{number}: not a number: {text!r}") from None
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise SettleError(f"{path}: fewer than two samples")
    record = np.array(rows)
    return tuple(record[:, column] for column in range(len(COLUMNS)))


def settle_us(time, supply, current, reference, supply_final, current_design):
    """Settle time in us, or SettleError where the record cannot show a running bias."""
    time, supply, current, reference = (np.asarray(trace, dtype=float) for trace in (time, supply, current, reference))

    # INPUT CHECKS
    traces = (time, supply, current, reference)
    if any(trace.ndim != 1 for trace in traces):
        raise SettleError("time, supply, current and reference must be one-dimensional")
    if len({len(trace) for trace in traces}) != 1 or len(time) < 2:
        raise SettleError("time, supply, current and reference must have the same length, at least two samples")
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise SettleError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase strictly")
    if not supply_final > 0 or not current_design > 0:
        raise SettleError("the final supply and the design current must be positive")

    # SUPPLY REFERENCE EDGE
    level = SUPPLY_FRACTION * supply_final
    above = np.nonzero(supply >= level)[0]
    if len(above) == 0:
        raise SettleError(f"the supply never reaches {SUPPLY_FRACTION:.0%} of {supply_final} V")
    first = above[0]
    if first == 0:
        supply_time = time[0]
    else:
        fraction = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
        supply_time = time[first - 1] + fraction * (time[first] - time[first - 1])

    if time[-1] - supply_time < MIN_RECORD_AFTER_SUPPLY:
        raise SettleError(f"the record ends {(time[-1] - supply_time) * 1e6:.1f} us after the supply edge, "
                          f"less than {MIN_RECORD_AFTER_SUPPLY * 1e6:.0f} us")

    # REFERENCE AND FINAL CURRENT
    # The reference copy may itself sit in the dead state, so its current is checked
    # against the design value before the final current is checked against it.
    running = reference[-1]
    low, high = REFERENCE_RANGE
    if not low * current_design <= running <= high * current_design:
        raise SettleError(f"the reference current {running * 1e6:.4g} uA lies outside {low:g} to {high:g} times "
                          f"the design value {current_design * 1e6:.4g} uA")
    final = current[-1]
    if abs(final - running) > REFERENCE_TOLERANCE * running:
        raise SettleError(f"the final current {final * 1e6:.4g} uA is not within {REFERENCE_TOLERANCE:.0%} "
                          f"of the reference current {running * 1e6:.4g} uA")

    # LAST EXIT FROM THE BAND
    band = SETTLE_BAND * final
    outside = np.nonzero((np.abs(current - final) > band) & (time >= supply_time))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(current[last] - final) * band
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    settled_time = time[last] + fraction * (time[last + 1] - time[last])
    return float((settled_time - supply_time) * 1e6)
