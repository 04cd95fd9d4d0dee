import numpy as np

SUPPLY_FRACTION = 0.95
SETTLE_BAND = 0.05
REFERENCE_TOLERANCE = 0.05
REFERENCE_RANGE = (0.5, 2.0)
MIN_RECORD_AFTER_EDGE = 200e-6
COLUMNS = ("time", "supply", "current", "reference")


class SettleError(ValueError):
    pass


def load_record(path, columns=COLUMNS):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text:
                    continue
                fields = text.replace(",", " ").split()
                if len(fields) != len(columns):
                    raise SettleError(f"{path}:{number}: expected {', '.join(columns)}, got {len(fields)} fields")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise SettleError(f"{path}:{number}: not a number: {text!r}") from None
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise SettleError(f"{path}: fewer than two samples")
    record = np.array(rows)
    return tuple(record[:, column] for column in range(len(columns)))


def check_traces(*traces):
    traces = tuple(np.asarray(trace, dtype=float) for trace in traces)
    if any(trace.ndim != 1 for trace in traces):
        raise SettleError("every trace of the record must be one-dimensional")
    if len({len(trace) for trace in traces}) != 1 or len(traces[0]) < 2:
        raise SettleError("the traces of the record must have the same length, at least two samples")
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise SettleError("the record holds a value that is not finite")
    if np.any(np.diff(traces[0]) <= 0):
        raise SettleError("time does not increase strictly")
    return traces


def supply_edge(time, supply, supply_final):
    """Time at which the supply first reaches its share of the final value."""
    level = SUPPLY_FRACTION * supply_final
    above = np.nonzero(supply >= level)[0]
    if len(above) == 0:
        raise SettleError(f"the supply never reaches {SUPPLY_FRACTION:.0%} of {supply_final} V")
    first = above[0]
    if first == 0:
        return float(time[0])
    fraction = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


def crossings(time, trace, level):
    """Times at which the trace passes the level, either way."""
    time, trace = check_traces(time, trace)
    side = trace >= level
    found = np.nonzero(side[1:] != side[:-1])[0]
    fraction = (level - trace[found]) / (trace[found + 1] - trace[found])
    return [float(value) for value in time[found] + fraction * (time[found + 1] - time[found])]


def settle_us(time, supply, current, reference, supply_final, current_design):
    """Settle time in us after the supply edge, or SettleError where the record cannot show a running reference."""
    time, supply, current, reference = check_traces(time, supply, current, reference)
    if not supply_final > 0:
        raise SettleError("the final supply must be positive")
    supply_time = supply_edge(time, supply, supply_final)
    return settle_after_us(time, current, reference, supply_time, current_design)


def settle_after_us(time, current, reference, edge_time, current_design):
    """Settle time in us after edge_time (a supply or a mode edge), judged to the end of the record."""
    time, current, reference = check_traces(time, current, reference)
    if not current_design > 0:
        raise SettleError("the design current must be positive")
    length = time[-1] - edge_time
    if length < MIN_RECORD_AFTER_EDGE:
        raise SettleError(f"the record ends {length * 1e6:.1f} us after the edge, "
                          f"less than {MIN_RECORD_AFTER_EDGE * 1e6:.0f} us")

    # REFERENCE
    # The reference copy may itself sit in the dead state, so its current is checked
    # against the design value before the final current is checked against it.
    running = reference[-1]
    low, high = REFERENCE_RANGE
    if not low * current_design <= running <= high * current_design:
        raise SettleError(f"the reference current {running * 1e6:.4g} uA lies outside {low:g} to {high:g} times "
                          f"the design value {current_design * 1e6:.4g} uA")

    # BIAS STILL OFF ITS REFERENCE
    # A bias that has not reached the running current by the end of the record did not
    # settle within it, so the record's length after the edge is a lower bound.
    final = current[-1]
    if abs(final - running) > REFERENCE_TOLERANCE * running:
        return float(length * 1e6)

    # LAST EXIT FROM THE BAND
    band = SETTLE_BAND * final
    outside = np.nonzero((np.abs(current - final) > band) & (time >= edge_time))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(current[last] - final) * band
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    settled_time = time[last] + fraction * (time[last + 1] - time[last])
    return float((settled_time - edge_time) * 1e6)
