import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from roctan_meas import side_deck, supply
from roctan_meas.replay import events_from_record, read_record, replay
from roctan_meas.transitions import (RecordError, load_turn, read_clock, read_turn_params, transition_angles,
                                     turn_figures)
from roctan_model import agreement, model

# Figures of each bench, and the names under which they are printed.
PRINTED = {
    "rotate": {"codes_in_order": "codes_in_order", "transition_error_lsb": "transition_error_lsb"},
    "linearity": {"codes_in_order": "codes_in_order", "dnl_lsb": "dnl_lsb", "transition_error_lsb": "inl_lsb"},
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in PRINTED:
        sys.exit(f"usage: turn_post.py {'|'.join(PRINTED)}")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if sys.argv[1] == "linearity":
            _, _, stop_s = read_turn_params(folder / "turn_params.txt")
            time, states = events_from_record(*read_record(folder / "comparators.dat"))
            clock_hz = read_clock(folder / "clock.txt")
            replay(time, states, folder / "code.vcd", stop_s, ROOT / "build" / "replay.vvp", folder, clock_hz)
        figures, missed = turn_figures(folder / "code.vcd", folder / "turn_params.txt")
    except RecordError as error:
        sys.exit(f"turn_post: no figures: {error}")
    for figure, name in PRINTED[sys.argv[1]].items():
        if figure in figures:
            print(f"{name} = {figures[figure]:.4g}")
    if sys.argv[1] == "rotate":
        # The encoder runs as RTL in the turn, so its cells' current comes from a run of its own.
        try:
            analog = side_deck.printed((folder / "run.log").read_text(), "idd_analog_ua")
            logic = supply.encoder_current(folder, read_clock(folder / "clock.txt"))
        except (OSError, ValueError, RecordError) as error:
            print(f"idd_ua not measured: {error}")
        else:
            print(f"idd_encoder_ua = {logic:.4g}")
            print(f"idd_ua = {analog + logic:.4g}")
    if sys.argv[1] == "linearity":
        # The agreement figure gates only its own row, so a failure here leaves it unmeasured
        # and keeps the linearity figures above.
        try:
            for line in model_agreement(folder, clock_hz):
                print(line)
        except Exception as error:
            print(f"model_rms_lsb not measured: {type(error).__name__}: {error}")
    for reason in missed:
        print(reason)


def model_agreement(folder, clock_hz):
    """The model fed the amplifiers and taps fitted in this turn and the comparators of a nominal
    block run at the same corner and mode, against the turn's own 64 transitions."""
    start_deg, rotation_hz, stop_s = read_turn_params(folder / "turn_params.txt")
    fit = agreement.fit_turn(folder, start_deg, rotation_hz, stop_s)
    slew = agreement.tap_slew((fit["amplitude_S"] + fit["amplitude_C"]) / 2, rotation_hz)
    record = agreement.run_block(folder, slew)
    fine, octant = agreement.comparator_parameters(record, agreement.supply_of(folder / "run.sp"))

    measured = transition_angles(*load_turn(folder / "code.vcd", folder / "turn_params.txt"))
    latency_s = agreement.ENCODER_LATENCY_CLOCKS / clock_hz
    predicted = model.transition_angles(agreement.converter(fit, fine, octant, latency_s), rotation_hz)
    np.savetxt(folder / "model_angles.txt", np.column_stack([measured, predicted]), fmt="%.5f",
               header="turn_deg model_deg")
    lines = agreement.describe(fit, fine, octant)
    lines.append(f"model_rms_lsb = {model.rms_difference(predicted, measured):.4g}")
    return lines


if __name__ == "__main__":
    main()
