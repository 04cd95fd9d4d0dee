import argparse
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from roctan_meas import loop, transitions
from roctan_meas.replay import events_from_record, read_record, replay
from roctan_model import population

from datasheet_rows import corner_names, corner_of, printed

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot

MODES = {1: "fast", 0: "low-power"}
FILE_MODES = {1: "fast", 0: "low_power"}
DPI = 80
PLOTTED = ("linearity", "model", "loop")


class RunError(ValueError):
    pass


# RUN FOLDERS

class Run:
    """One run folder, spec/BENCH/CORNER_PARAMETERS[_sample_N]."""

    def __init__(self, folder, corners):
        self.folder = folder
        self.bench = folder.parent.name
        name = folder.name
        self.corner = corner_of(name, corners)
        if self.corner is None:
            raise RunError(f"{folder}: no known corner in the folder name")
        mode = re.search(r"(?:^|_)fast_([01])(?:\.0)?(?:_|$)", name)
        self.fast = int(mode.group(1)) if mode else None
        sample = re.search(r"_sample_(\d+)$", name)
        self.sample = int(sample.group(1)) if sample else None

    def label(self):
        text = self.corner
        return text + (f", sample {self.sample}" if self.sample is not None else ", nominal")


def find_runs(paths):
    """Run folders of the plotted benches under each path, grouped by bench. A path may be a
    run folder itself."""
    corners = corner_names()
    runs = {}
    for path in map(pathlib.Path, paths):
        if not path.is_dir():
            raise RunError(f"{path}: no such folder")

        # Only the top spec folder is read, because the faults check of signoff run keeps the
        # runs of its patched copies further down.
        single = (path / "run.log").exists() or (path / "command.log").exists()
        candidates = [path] if single else path.glob("spec/*/*/")
        for folder in sorted(candidates):
            if folder.is_dir() and folder.parent.name in PLOTTED:
                run = Run(folder, corners)
                runs.setdefault(run.bench, []).append(run)
    return runs


# LINEARITY

def turn_theta(folder):
    """Transition angles of the last whole turn, replayed from comparators.dat where the post
    script left no code.vcd."""
    params = folder / "turn_params.txt"
    vcd = folder / "code.vcd"
    if vcd.exists():
        return transitions.transition_angles(*transitions.load_turn(vcd, params))
    _, _, stop_s = transitions.read_turn_params(params)
    time, states = events_from_record(*read_record(folder / "comparators.dat"))
    with tempfile.TemporaryDirectory(prefix="plots_") as work:
        code = pathlib.Path(work) / "code.vcd"
        replay(time, states, code, stop_s, ROOT / "build" / "replay.vvp", work,
               transitions.read_clock(folder / "clock.txt"))
        return transitions.transition_angles(*transitions.load_turn(code, params))


def plot_linearity(runs, out, problems):
    """DNL and INL per code of the run with the worst DNL in each mode."""
    worst = {}
    for run in runs:
        if run.fast is None or not (run.folder / "comparators.dat").exists():
            continue
        try:
            theta = turn_theta(run.folder)
        except (OSError, ValueError) as error:
            problems.append(f"{run.folder}: no turn: {error}")
            continue
        dnl = transitions.code_widths(theta) - 1
        inl = transitions.transition_errors(theta)
        if run.fast not in worst or np.max(np.abs(dnl)) > np.max(np.abs(worst[run.fast][1])):
            worst[run.fast] = (run, dnl, inl)

    written = []
    for fast, (run, dnl, inl) in sorted(worst.items()):
        figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 3.6), sharex=True)
        codes = np.arange(transitions.CODES)
        upper.bar(codes, dnl, width=0.8, color="tab:blue")
        upper.set_ylabel("DNL (LSB)")
        lower.plot(codes, inl, marker=".", color="tab:blue")
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code")
        for axes in (upper, lower):
            axes.axhline(0, color="grey", linewidth=0.5)
            axes.grid(alpha=0.3)
        upper.set_title(f"{MODES[fast]} mode, {run.label()}: DNL {np.max(np.abs(dnl)):.3f} LSB, "
                        f"INL {np.max(np.abs(inl)):.3f} LSB", fontsize=9)
        written.append(save(figure, out / f"linearity_{FILE_MODES[fast]}.png", [run.folder]))
    return written


# MODEL POPULATION

def plot_population(runs, out):
    """Worst DNL of each converter against amplitude, every model run, one panel for each mode."""
    tables = [(run, *population.read_population(run.folder / "population.csv"))
              for run in runs if run.fast is not None and (run.folder / "population.csv").exists()]
    if not tables:
        return []
    modes = sorted({run.fast for run, _, _ in tables})
    figure, panels = pyplot.subplots(1, len(modes), figsize=(3.3 * len(modes), 3.4), sharey=True, squeeze=False)
    for axes, fast in zip(panels[0], modes):
        chosen = [entry for entry in tables if entry[0].fast == fast]
        spread = np.linspace(-6, 6, len(chosen)) if len(chosen) > 1 else [0.0]
        for (run, amplitudes, worst), shift in zip(chosen, spread):
            overall = population.yield_of(worst.max(axis=1))
            x = np.array(amplitudes, dtype=float) + shift
            axes.plot(np.repeat(x[None, :], len(worst), axis=0).ravel(), worst.ravel(), ".",
                      markersize=2, alpha=0.25)
            axes.plot(x, worst.max(axis=0), marker="_", markersize=10, linestyle="-",
                      color=axes.lines[-1].get_color(), label=f"{run.label()}, yield {overall:.4g}%")
        axes.axhline(population.DNL_LIMIT_LSB, color="tab:red", linewidth=1)
        axes.set_xticks(population.AMPLITUDES_MV)
        axes.set_xlabel("amplifier output amplitude (mV peak)")
        axes.set_title(f"{MODES[fast]} mode: each converter, and the worst", fontsize=9)
        axes.legend(fontsize=6, loc="upper left")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("worst |DNL| of a converter (LSB)")
    return [save(figure, out / "model_population.png", [run.folder for run, _, _ in tables])]


def save(figure, path, folders):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"{path}: {', '.join(str(folder) for folder in folders)}")
    return path


# LOOP GAIN

def read_loop(path):
    """Frequency (Hz), magnitude and phase (deg) of a wrdata file of the loop bench."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1], data[:, 2]


def worst_state(run):
    """Amplifier, angle and margin of a loop run's smallest differential margin, or None."""
    margins = []
    for amplifier in loop.AMPLIFIERS:
        for degrees in loop.ANGLES:
            pm = printed(run.folder, f"pm_dm_{amplifier}_{degrees}_deg", "post.log")
            if pm is None or not (run.folder / f"loop_{degrees}" / f"loop_dm_{amplifier}.dat").exists():
                return None
            margins.append((pm, amplifier, degrees))
    pm, amplifier, degrees = min(margins)
    return amplifier, degrees, pm


def plot_loop(runs, out):
    """Differential and common-mode loop gain of the amplifier and angle of the smallest
    differential margin, in both modes at one corner, tt where it ran."""
    usable = [(run, worst_state(run)) for run in runs if run.fast is not None]
    usable = [(run, state) for run, state in usable if state is not None]
    if not usable:
        return []
    corner = "tt" if any(run.corner == "tt" for run, _ in usable) else usable[0][0].corner
    chosen = sorted(((run, state) for run, state in usable if run.corner == corner), key=lambda item: item[0].fast)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for run, (amplifier, degrees, _) in chosen:
        for name, style in (("dm", "-"), ("cm", "--")):
            path = run.folder / f"loop_{degrees}" / f"loop_{name}_{amplifier}.dat"
            frequency, magnitude, phase = read_loop(path)
            pm = printed(run.folder, f"pm_{name}_{amplifier}_{degrees}_deg", "post.log")
            kind = "differential" if name == "dm" else "common-mode"
            label = f"{MODES[run.fast]}, {kind}, {amplifier.upper()} at {degrees} deg"
            label += f", PM {pm:.1f} deg" if pm is not None else ""
            color = "tab:blue" if run.fast else "tab:orange"
            upper.semilogx(frequency, 20 * np.log10(magnitude), style, color=color, label=label)
            lower.semilogx(frequency, phase, style, color=color)
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-180, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.set_ylim(-40, None)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=6)
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    upper.set_title(f"channel amplifier loops inside the converter at {corner}", fontsize=9)
    return [save(figure, out / "loop_gain.png", [run.folder for run, _ in chosen])]


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("runs", nargs="+", help="run folders, or the --out folders of signoff run or sim")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    try:
        runs = find_runs(args.runs)
    except RunError as error:
        sys.exit(f"plots: {error}")

    problems = []
    written = plot_linearity(runs.get("linearity", []), out, problems)
    written += plot_population(runs.get("model", []), out)
    written += plot_loop(runs.get("loop", []), out)
    if not written:
        problems.append("no linearity, model or loop run found in " + " ".join(args.runs))

    # A run that could not be read fails the target, so that a plot left from an older run
    # is not taken for a new one.
    if problems:
        sys.exit("\n".join(f"plots: {problem}" for problem in problems))


if __name__ == "__main__":
    main()
