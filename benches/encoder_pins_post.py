import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from roctan_meas.pins import code_errors, read_params
from roctan_meas.transitions import RecordError, read_vcd


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        release, hold, period, expected = read_params(folder / "pins_params.txt")
        time, code = read_vcd(folder / "code.vcd")
        errors, read = code_errors(time, code, release, hold, period, expected)
    except RecordError as error:
        sys.exit(f"encoder_pins_post: no value: {error}")
    for state, (got, want) in enumerate(zip(read, expected), 1):
        print(f"state {state}: code {got}, expected {want}")
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    main()
