import dataclasses
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from roctan_model import population

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parents[1]


def budget():
    return population.block_figures(population.read_figures(CASES / "model_block_figures.txt"))


# YIELD

def test_budget_figures_print_the_yield(capsys):
    value = population.report_yield(population.read_figures(CASES / "model_block_figures.txt"))
    printed = capsys.readouterr().out.strip()
    assert re.fullmatch(r"yield_pct = [0-9.]+", printed)
    assert float(printed.split("=")[1]) == pytest.approx(value, rel=1e-3)
    assert value >= 98


def test_yield_is_the_share_within_half_an_lsb():
    worst = population.population_dnl(budget(), samples=20)
    assert population.yield_pct(budget(), samples=20) == pytest.approx(100 * np.mean(worst <= 0.5))


def test_fixed_seed_repeats_the_population():
    first = population.population_dnl(budget(), samples=10)
    assert np.array_equal(first, population.population_dnl(budget(), samples=10))
    assert not np.array_equal(first, population.population_dnl(budget(), samples=10, seed=2))


def test_wide_comparator_offsets_lose_yield():
    wide = dataclasses.replace(budget(), comparator_offset_sigma=3e-3)
    assert population.yield_pct(wide, samples=20) < 50


# BLOCK FIGURES

def test_static_kick_narrows_the_sign_hysteresis():
    given = population.read_figures(CASES / "model_kick.txt")
    figures = dataclasses.replace(budget(), output_resistance=given["amplifier_ro_ohm"],
                                  hysteresis=given["comparator_hyst_mv"] / 1000)
    width = population.sign_hysteresis(figures, given["amplitude_mv"] / 1000)
    assert width == pytest.approx(given["sign_hysteresis_mv"] / 1000)


def test_ladder_errors_place_the_taps():
    figures = budget()
    x = population.design_ratios()
    p = population.converter(figures, {"Vos": np.zeros(10), "offset_S": 0.0, "offset_C": 0.0, "dx": np.zeros(7)},
                             0.2, True, x)
    p.amplitude_C = p.amplitude_S
    p.Vhys[:] = 0
    p.tau[:] = 0
    theta = population.transition_angles(p)
    error = theta[1:8] / population.LSB_DEG - np.arange(1, 8)
    assert error == pytest.approx(figures.tap_errors_lsb[200], abs=1e-6)


def test_missing_figure_fails():
    figures = population.read_figures(CASES / "model_block_figures.txt")
    del figures["noise_uv_rms"]
    with pytest.raises(ValueError, match="noise_uv_rms"):
        population.block_figures(figures)


def test_command_without_figures_fails():
    result = subprocess.run([sys.executable, "-m", "roctan_model.population", str(CASES / "model_kick.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no yield" in result.stderr
    assert "yield_pct" not in result.stdout


def test_command_takes_the_seed():
    result = subprocess.run([sys.executable, "-m", "roctan_model.population", "--seed", "2",
                             str(CASES / "model_block_figures.txt")],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == f"yield_pct = {population.yield_pct(budget(), seed=2):.4g}"


# POPULATION FILE

def test_population_file_keeps_each_amplitude(tmp_path):
    worst = population.population_dnl_by_amplitude(budget(), samples=5)
    assert np.array_equal(worst.max(axis=1), population.population_dnl(budget(), samples=5))
    path = tmp_path / "population.csv"
    population.write_population(path, worst)
    amplitudes, read = population.read_population(path)
    assert amplitudes == list(population.AMPLITUDES_MV)
    assert np.allclose(read, worst, atol=1e-5)


def test_population_file_leaves_the_printed_yield(tmp_path, capsys):
    figures = population.read_figures(CASES / "model_block_figures.txt")
    plain = population.report_yield(figures, samples=10)
    written = population.report_yield(figures, samples=10, csv_path=tmp_path / "population.csv")
    assert plain == written
    first, second = capsys.readouterr().out.strip().splitlines()
    assert first == second
