import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from roctan_meas.replay import events_from_record, read_record, replay
from roctan_meas.transitions import RecordError, read_turn_params, turn_figures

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
            replay(time, states, folder / "code.vcd", stop_s, ROOT / "build" / "replay.vvp", folder)
        figures, missed = turn_figures(folder / "code.vcd", folder / "turn_params.txt")
    except RecordError as error:
        sys.exit(f"turn_post: no figures: {error}")
    for figure, name in PRINTED[sys.argv[1]].items():
        if figure in figures:
            print(f"{name} = {figures[figure]:.4g}")
    for reason in missed:
        print(reason)


if __name__ == "__main__":
    main()
