import numpy as np

SUPPLY_FRACTION = 0.95
SETTLE_BAND = 0.05
DESIGN_TOLERANCE = 0.30
MIN_RECORD_AFTER_SUPPLY = 200e-6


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
                if len(fields) != 3:
                    raise SettleError(f"{path}:{number}: expected time, supply and current, got {len(fields)} fields")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise SettleError(f"{path}:{number}: not a number: {text!r}") from None
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise SettleError(f"{path}: fewer than two samples")
    record = np.array(rows)
    return record[:, 0], record[:, 1], record[:, 2]


def settle_us(time, supply, current, supply_final, current_design):
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    current = np.asarray(current, dtype=float)

    # INPUT CHECKS
    if not (time.ndim == supply.ndim == current.ndim == 1):
        raise SettleError("time, supply and current must be one-dimensional")
    if not (len(time) == len(supply) == len(current)) or len(time) < 2:
        raise SettleError("time, supply and current must have the same length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(supply)) and np.all(np.isfinite(current))):
        raise SettleError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase strictly")
    if not supply_final > 0 or not current_design > 0:
        raise SettleError("the final supply and the design current must be positive")

    # SUPPLY REFERENCE EDGE
    above = np.nonzero(supply >= SUPPLY_FRACTION * supply_final)[0]
    if len(above) == 0:
        raise SettleError(f"the supply never reaches {SUPPLY_FRACTION:.0%} of {supply_final} V")
    first = above[0]
    if first == 0:
        supply_time = time[0]
    else:
        level = SUPPLY_FRACTION * supply_final
        fraction = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
        supply_time = time[first - 1] + fraction * (time[first] - time[first - 1])

    if time[-1] - supply_time < MIN_RECORD_AFTER_SUPPLY:
        raise SettleError(f"the record ends {(time[-1] - supply_time) * 1e6:.1f} us after the supply edge, "
                          f"less than {MIN_RECORD_AFTER_SUPPLY * 1e6:.0f} us")

    # FINAL CURRENT
    final = current[-1]
    if abs(final - current_design) > DESIGN_TOLERANCE * current_design:
        raise SettleError(f"the final current {final * 1e6:.4g} uA is not within {DESIGN_TOLERANCE:.0%} "
                          f"of the design value {current_design * 1e6:.4g} uA")

    # LAST EXIT FROM THE BAND
    band = SETTLE_BAND * abs(final)
    outside = np.nonzero((np.abs(current - final) > band) & (time >= supply_time))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(current[last] - final) * band
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    settled_time = time[last] + fraction * (time[last + 1] - time[last])
    return float((settled_time - supply_time) * 1e6)
