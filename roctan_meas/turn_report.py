"""Code sequence, DNL, INL and a plot of one recorded turn."""

import pathlib
import sys

import numpy as np

from roctan_meas import transitions


def report(folder, plot_path):
    folder = pathlib.Path(folder)
    angle, code, direction = transitions.load_turn(folder / "code.vcd", folder / "turn_params.txt")
    sequence = code[np.r_[True, np.diff(code) != 0]]
    print(f"{folder.name}: code sequence over the last turn")
    print(" ".join(str(value) for value in sequence))
    theta = transitions.transition_angles(angle, code, direction)
    errors = transitions.transition_errors(theta)
    widths = transitions.code_widths(theta)
    print(f"codes in order {transitions.codes_in_order(code, direction)}, "
          f"DNL {np.max(np.abs(widths - 1)):.3f} LSB, INL {np.max(np.abs(errors)):.3f} LSB")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.bar(np.arange(64), widths - 1, width=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(64), errors, marker=".")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"{folder.name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(plot_path, dpi=80)
    print(f"plot written to {plot_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m roctan_meas.turn_report RUN_FOLDER PLOT.png")
    try:
        report(sys.argv[1], sys.argv[2])
    except transitions.RecordError as error:
        sys.exit(f"turn_report: {error}")
