import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from roctan_meas.settle import SettleError, load_record, settle_us

UNIT_CURRENT = 0.5e-6
FAST_SCALE = 4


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
    design = UNIT_CURRENT * (FAST_SCALE if fast else 1)
    try:
        supply_final = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("startup_post: SIGNOFF_VDD is missing or not a number")

    try:
        time, supply, current, reference = load_record(os.path.join(run_folder, "startup.dat"))
        value = settle_us(time, supply, current, reference, supply_final, design)
    except SettleError as error:
        sys.exit(f"startup_post: no settle time: {error}")
    print(f"settle_us = {value:.3f}")


if __name__ == "__main__":
    main()
