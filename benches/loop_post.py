import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from roctan_meas import loop  # noqa: E402
from roctan_meas.transitions import RecordError  # noqa: E402

NAMES = {"dm": "differential", "cm": "common-mode"}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = loop.margins(folder)
    except RecordError as error:
        sys.exit(f"loop_post: no margins: {error}")
    for (name, amplifier, degrees), (margin, unity) in sorted(found.items()):
        print(f"pm_{name}_{amplifier}_{degrees}_deg = {margin:.4g}")
        print(f"ugf_{name}_{amplifier}_{degrees}_mhz = {unity:.4g}")
    for name in loop.LOOPS:
        (_, amplifier, degrees), (margin, unity) = loop.worst(found, name)
        print(f"worst {NAMES[name]} margin: amplifier {amplifier.upper()} at {degrees} deg")
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"ugf_{name}_mhz = {unity:.4g}")


if __name__ == "__main__":
    main()
