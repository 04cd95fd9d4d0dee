"""DNL yield of a converter population drawn from the block figures at one corner."""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np

from roctan_meas.transitions import LSB_DEG
from roctan_model.model import (COMPARATORS, LADDER, SIGN_C, SIGN_S, TAPS, Converter, design_ratios,
                                ratio_at, segment_resistances, tap_ratios, transition_angles, worst_dnl)

SEED = 1
SAMPLES = 200
DNL_LIMIT_LSB = 0.5

# CONDITIONS
AMPLITUDES_MV = (150, 200, 300)
AMPLITUDE_RATIO = 0.95
ROTATION_HZ = 1000.0           # the linearity turn
CHANNEL_GAIN = 10.0            # bridge to amplifier output, as the ota bench refers its offset
KICK_STEP_PER_VOLT = 1.0e-5    # string current step at a sign edge, 2.0 uA at 200 mV

LADDER_AMPLITUDES_MV = (150, 200, 300)


@dataclasses.dataclass
class BlockFigures:
    """Figures of the block runs at one corner, in volts, seconds and ohms."""

    comparator_offset_sigma: float
    hysteresis: float                 # half-width h, the same in all ten comparators
    delay: float                      # the same in all ten comparators
    amplifier_offset_sigma: float     # input referred
    output_resistance: float          # closed loop, sets the static kick at the sign edges
    segment_sigma: float              # relative, one string segment
    noise: float                      # rms at a comparator input, an estimate from .noise
    tap_errors_lsb: dict              # amplitude (mV) to the seven tap errors of the ladder bench


# ONE CONVERTER

def systematic_dx(tap_errors_lsb, x):
    """dx_k that puts each tap where the ladder bench found it."""
    phi_k = np.radians(np.arange(1, TAPS + 1) * LSB_DEG)
    seen = np.array([ratio_at(phi + math.radians(error * LSB_DEG)) for phi, error in zip(phi_k, tap_errors_lsb)])
    return seen - x


def sign_hysteresis(figures, amplitude):
    """Trip up less trip down of a sign comparator in sensor terms, 2h - D with the static kick D."""
    D = 2 * KICK_STEP_PER_VOLT * amplitude * figures.output_resistance
    return 2 * figures.hysteresis - D


def converter(figures, draw, amplitude, ratio_on_C, x):
    """One drawn converter at one amplitude, with the smaller channel at AMPLITUDE_RATIO."""
    Vhys = np.full(len(COMPARATORS), 2 * figures.hysteresis)
    Vhys[[SIGN_S, SIGN_C]] = sign_hysteresis(figures, amplitude)
    return Converter(
        amplitude_S=amplitude * (1 if ratio_on_C else AMPLITUDE_RATIO),
        amplitude_C=amplitude * (AMPLITUDE_RATIO if ratio_on_C else 1),
        offset_S=draw["offset_S"],
        offset_C=draw["offset_C"],
        x=x,
        dx=systematic_dx(figures.tap_errors_lsb[round(amplitude * 1000)], x) + draw["dx"],
        Vos=draw["Vos"],
        Vhys=Vhys,
        tau=np.full(len(COMPARATORS), figures.delay),
    )


# POPULATION

def draw_sample(figures, rng, string_A, string_B, x):
    """Random terms of one converter: comparator and amplifier offsets and the two strings' segments."""
    drawn_A = string_A * (1 + figures.segment_sigma * rng.standard_normal(string_A.size))
    drawn_B = string_B * (1 + figures.segment_sigma * rng.standard_normal(string_B.size))
    offsets = CHANNEL_GAIN * figures.amplifier_offset_sigma * rng.standard_normal(2)
    return {
        "Vos": figures.comparator_offset_sigma * rng.standard_normal(len(COMPARATORS)),
        "offset_S": offsets[0],
        "offset_C": offsets[1],
        "dx": (tap_ratios(drawn_A) + tap_ratios(drawn_B)) / 2 - x,
    }


def sample_dnl(figures, draw, rng, x):
    """Worst |DNL| of one converter at each amplitude, over both mismatch signs and both turns.

    Each turn draws its own noise at every crossing, as a measured turn would see it.
    """
    worst = np.zeros(len(AMPLITUDES_MV))
    for index, amplitude_mv in enumerate(AMPLITUDES_MV):
        for ratio_on_C in (True, False):
            p = converter(figures, draw, amplitude_mv / 1000, ratio_on_C, x)
            for rotation_hz in (ROTATION_HZ, -ROTATION_HZ):
                p.Vn = figures.noise * rng.standard_normal(p.Vn.size)
                worst[index] = max(worst[index], worst_dnl(transition_angles(p, rotation_hz)))
    return worst


def population_dnl_by_amplitude(figures, samples=SAMPLES, seed=SEED, ladder=LADDER):
    """Worst |DNL| (LSB) of each converter of a population drawn with a fixed seed, one column
    for each of AMPLITUDES_MV."""
    rng = np.random.default_rng(seed)
    string_A, string_B = segment_resistances(ladder)
    x = design_ratios(ladder)
    worst = np.empty((samples, len(AMPLITUDES_MV)))
    for sample in range(samples):
        draw = draw_sample(figures, rng, string_A, string_B, x)
        worst[sample] = sample_dnl(figures, draw, rng, x)
    return worst


def population_dnl(figures, samples=SAMPLES, seed=SEED, ladder=LADDER):
    """Worst |DNL| (LSB) of each converter over every amplitude."""
    return population_dnl_by_amplitude(figures, samples, seed, ladder).max(axis=1)


def yield_of(worst):
    return 100.0 * float(np.mean(worst <= DNL_LIMIT_LSB))


def yield_pct(figures, samples=SAMPLES, seed=SEED):
    """Share of the population with worst |DNL| within DNL_LIMIT_LSB, in percent."""
    return yield_of(population_dnl(figures, samples, seed))


# BENCH FIGURES

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(*paths):
    """name = value lines, as the benches print them. Other lines are passed over."""
    figures = {}
    for path in paths:
        for line in open(path):
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def block_figures(figures):
    """BlockFigures from the printed names. A missing figure fails, since no default stands for it."""
    tap_names = {amplitude: [f"tap{k}_error_{amplitude}mv_lsb" for k in range(1, TAPS + 1)]
                 for amplitude in LADDER_AMPLITUDES_MV}
    needed = ["comparator_offset_sigma_mv", "comparator_hyst_mv", "comparator_delay_ns",
              "amplifier_offset_sigma_mv", "amplifier_ro_ohm", "segment_sigma_pct", "noise_uv_rms"]
    needed += [name for names in tap_names.values() for name in names]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return BlockFigures(
        comparator_offset_sigma=figures["comparator_offset_sigma_mv"] * 1e-3,
        hysteresis=figures["comparator_hyst_mv"] * 1e-3,
        delay=figures["comparator_delay_ns"] * 1e-9,
        amplifier_offset_sigma=figures["amplifier_offset_sigma_mv"] * 1e-3,
        output_resistance=figures["amplifier_ro_ohm"],
        segment_sigma=figures["segment_sigma_pct"] / 100,
        noise=figures["noise_uv_rms"] * 1e-6,
        tap_errors_lsb={amplitude: np.array([figures[name] for name in names])
                        for amplitude, names in tap_names.items()},
    )


def report_yield(figures, samples=SAMPLES, seed=SEED, csv_path=None):
    """Prints yield_pct for the printed block figures and returns it. With csv_path, the worst
    |DNL| of each converter at each amplitude is written there as well."""
    worst = population_dnl_by_amplitude(block_figures(figures), samples, seed)
    value = yield_of(worst.max(axis=1))
    if csv_path is not None:
        write_population(csv_path, worst)
    print(f"yield_pct = {value:.4g}")
    return value


def write_population(path, worst):
    header = "sample," + ",".join(f"dnl_{amplitude}mv_lsb" for amplitude in AMPLITUDES_MV)
    rows = np.column_stack([np.arange(1, len(worst) + 1), worst])
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt=["%d"] + ["%.5f"] * len(AMPLITUDES_MV))


def read_population(path):
    """Amplitudes (mV) and the worst |DNL| of each converter at each, from write_population's file."""
    with open(path) as table:
        header = table.readline().strip().split(",")
    amplitudes = [int(re.fullmatch(r"dnl_(\d+)mv_lsb", name).group(1)) for name in header[1:]]
    worst = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)[:, 1:]
    return amplitudes, worst


def main():
    parser = argparse.ArgumentParser(prog="python3 -m roctan_model.population")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the population draw")
    parser.add_argument("--csv", help="file for the worst |DNL| of each converter at each amplitude")
    parser.add_argument("figures", nargs="+", help="files of name = value lines")
    args = parser.parse_args()
    try:
        report_yield(read_figures(*args.figures), seed=args.seed, csv_path=args.csv)
    except (OSError, ValueError) as error:
        sys.exit(f"model: no yield: {error}")


if __name__ == "__main__":
    main()
