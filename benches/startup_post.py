import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from roctan_meas.settle import SettleError, crossings, load_record, settle_after_us, settle_us, supply_edge

UNIT_CURRENT = 0.5e-6
FAST_SCALE = 4
RECORD_COLUMNS = ("time", "supply", "current", "reference", "mode")
MODE_STEPS = 2
PIN_TOLERANCE = 0.01


def design_current(fast):
    return UNIT_CURRENT * (FAST_SCALE if fast else 1)


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")
    mode = os.environ.get("SIGNOFF_FAST")
    if mode is None:
        sys.exit("startup_post: SIGNOFF_FAST is not set, so the design current of imon is unknown")
    try:
        fast = float(mode)
    except ValueError:
        sys.exit(f"startup_post: SIGNOFF_FAST={mode!r} is not a number")
    if fast not in (0.0, 1.0):
        sys.exit(f"startup_post: SIGNOFF_FAST={mode!r} is neither 0 nor 1")
    try:
        supply_final = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("startup_post: SIGNOFF_VDD is missing or not a number")

    # RECORD AND MODE STEPS
    try:
        time, supply, current, reference, pin = load_record(os.path.join(run_folder, "startup.dat"), RECORD_COLUMNS)
        supply_time = supply_edge(time, supply, supply_final)
        steps = [step for step in crossings(time, pin, supply_final / 2) if step > supply_time]
    except SettleError as error:
        sys.exit(f"startup_post: no settle time: {error}")
    if len(steps) != MODE_STEPS:
        sys.exit(f"startup_post: expected {MODE_STEPS} mode steps after the supply edge, found {len(steps)}")

    # A window ends at the last sample before its step where the pin still holds its level,
    # and the next is judged from that sample, so the pin's own edge counts in the step.
    starts = []
    for number, step in enumerate(steps):
        level = supply_final * (fast if number % 2 == 0 else 1 - fast)
        held = np.nonzero((time < step) & (np.abs(pin - level) <= PIN_TOLERANCE * supply_final))[0]
        if len(held) == 0:
            sys.exit(f"startup_post: the mode pin never holds {level:.3g} V before its step at {step * 1e6:.1f} us")
        starts.append(time[held[-1]])

    # START-UP
    failures = []
    before = time <= starts[0]
    try:
        value = settle_us(time[before], supply[before], current[before], reference[before], supply_final,
                          design_current(fast))
        print(f"settle_us = {value:.3f}")
    except SettleError as error:
        failures.append(f"no settle time: {error}")

    # MODE STEPS
    ends = starts[1:] + [time[-1]]
    step_values = []
    for number, (start, end) in enumerate(zip(starts, ends)):
        window = (time >= start) & (time <= end)
        window_fast = not fast if number % 2 == 0 else fast
        try:
            step_values.append(settle_after_us(time[window], current[window], reference[window], start,
                                               design_current(window_fast)))
        except SettleError as error:
            failures.append(f"no settle time after mode step {number + 1} at {start * 1e6:.1f} us: {error}")
    if len(step_values) == MODE_STEPS:
        print(f"mode_step_us = {max(step_values):.3f}")

    if failures:
        sys.exit("startup_post: " + "; ".join(failures))


if __name__ == "__main__":
    main()
