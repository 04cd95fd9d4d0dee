import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from roctan_meas.standstill import extra_changes, read_params
from roctan_meas.transitions import RecordError, read_vcd


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settle_s, hold_s, stopped_s = read_params(folder / "standstill_params.txt")
        time, code = read_vcd(folder / "code.vcd")
        extra = extra_changes(time, code, settle_s, hold_s, stopped_s)
    except RecordError as error:
        sys.exit(f"standstill_post: no value: {error}")
    print(f"extra_changes = {extra}")


if __name__ == "__main__":
    main()
