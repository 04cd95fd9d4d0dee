import math
import pathlib

import numpy as np
import pytest

from roctan_meas.transitions import LSB_DEG
from roctan_model import model
from roctan_model.model import COMPARATORS, MAGNITUDE, SIGN_C, SIGN_S, Converter

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    """name = value lines of a case file, each value a number, a list of numbers or a word."""
    values = {}
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        key, _, text = line.partition("=")
        words = text.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            values[key.strip()] = text.strip()
            continue
        values[key.strip()] = numbers[0] if len(numbers) == 1 else np.array(numbers)
    return values


def converter(amplitude_mv, **fields):
    return Converter(amplitude_S=amplitude_mv / 1000, amplitude_C=amplitude_mv / 1000, **fields)


def ideal_angles():
    return np.arange(64) * LSB_DEG


# IDEAL CONVERTER

def test_netlist_taps_give_the_design_ratios():
    expected = case("model_ideal")
    assert model.design_ratios() == pytest.approx(expected["x_k"], abs=expected["x_k_tolerance"])


def test_ideal_converter_places_every_transition():
    expected = case("model_ideal")
    theta = model.transition_angles(converter(expected["amplitude_mv"]))
    error = (theta - ideal_angles()) / LSB_DEG
    assert np.max(np.abs(error)) <= expected["string_error_lsb"]
    assert model.worst_dnl(theta) <= expected["dnl_lsb"]
    assert model.worst_inl(theta) <= expected["string_error_lsb"]


def test_string_error_alone_is_what_the_ideal_model_shows():
    exact = converter(200, x=np.array([model.ratio_at(math.radians(k * LSB_DEG)) for k in range(1, 8)]))
    theta = model.transition_angles(exact)
    assert theta == pytest.approx(ideal_angles(), abs=1e-9)
    assert model.worst_dnl(theta) == pytest.approx(0.0, abs=1e-9)


# TRANSITION NUMBERING

@pytest.mark.parametrize("comparator", range(len(COMPARATORS)))
def test_each_comparator_sets_its_own_transitions(comparator):
    reference = model.transition_angles(converter(200))
    moved = converter(200)
    moved.Vos[comparator] = 2e-3
    changed = np.flatnonzero(np.abs(model.transition_angles(moved) - reference) > 1e-6)
    octants = np.arange(8)
    if comparator == SIGN_S:
        expected = [0, 32]
    elif comparator == SIGN_C:
        expected = [16, 48]
    elif comparator == MAGNITUDE:
        expected = [8, 24, 40, 56]
    else:
        k = comparator + 1
        expected = np.where(octants % 2 == 0, 8 * octants + k, 8 * octants + 8 - k)
    assert sorted(changed) == sorted(expected)


def test_positive_offset_on_tap_one_widens_code_zero():
    reference = converter(200)
    moved = converter(200)
    moved.Vos[0] = 2e-3
    dnl = model.dnl(model.transition_angles(moved)) - model.dnl(model.transition_angles(reference))
    assert dnl[0] > 0 and dnl[1] < 0


# AMPLIFIER OFFSET
# With equal amplitudes every transition lies where atan2(S, C) reaches its own angle, so an
# offset moves transition n by asin((offset_C sin(theta_n) - offset_S cos(theta_n)) / A).

def test_amplifier_offset_gives_its_analytic_error():
    given = case("model_amplifier_offset")
    amplitude = given["amplitude_mv"] / 1000
    reference = np.radians(model.transition_angles(converter(given["amplitude_mv"])))
    offset = converter(given["amplitude_mv"], offset_S=given["offset_s_mv"] / 1000,
                       offset_C=given["offset_c_mv"] / 1000)
    theta = model.transition_angles(offset)
    shift = np.arcsin((offset.offset_C * np.sin(reference) - offset.offset_S * np.cos(reference)) / amplitude)
    assert (theta - np.degrees(reference + shift)) / LSB_DEG == pytest.approx(np.zeros(64), abs=given["tolerance_lsb"])


# AMPLITUDE

def test_common_amplitude_change_moves_no_angle():
    given = case("model_amplitude")
    angles = []
    for amplitude_mv in given["amplitude_mv"]:
        p = Converter(amplitude_S=amplitude_mv / 1000, amplitude_C=given["amplitude_ratio"] * amplitude_mv / 1000,
                      dx=given["dx_k"], tau=np.full(len(COMPARATORS), given["delay_ns"] * 1e-9))
        angles.append(model.transition_angles(p, given["rotation_hz"]))
    for theta in angles[1:]:
        assert (theta - angles[0]) / LSB_DEG == pytest.approx(np.zeros(64), abs=given["tolerance_lsb"])


# DIRECTION OF TURN
# A forward turn trips each comparator half its hysteresis past its offset and a reversed turn
# half before, so the forward transition lies later by the hysteresis over the local slope.

def slopes_mv_per_lsb(given):
    slope = np.empty(64)
    for n in range(64):
        octant, step = divmod(n, 8)
        if step == 0:
            slope[n] = given["magnitude_slope_mv_per_lsb"] if octant % 2 else given["sign_slope_mv_per_lsb"]
        else:
            k = step if octant % 2 == 0 else 8 - step
            slope[n] = given["tap_slope_mv_per_lsb"][k - 1]
    return slope


def test_reversed_turn_moves_each_transition_by_the_hysteresis():
    given = case("model_hysteresis")
    p = converter(given["amplitude_mv"], Vhys=np.full(len(COMPARATORS), 2 * given["hysteresis_mv"] / 1000))
    forward = model.transition_angles(p, given["rotation_hz"])
    reversed_turn = model.transition_angles(p, -given["rotation_hz"])
    width = (forward - reversed_turn) / LSB_DEG
    expected = 2 * given["hysteresis_mv"] / slopes_mv_per_lsb(given)
    assert np.all(width > 0)
    assert width == pytest.approx(expected, rel=given["tolerance"])


def test_delay_lags_in_the_direction_of_turn():
    tau = np.full(len(COMPARATORS), 1e-6)
    p = converter(200, tau=tau)
    reference = model.transition_angles(converter(200), 1000)
    assert model.transition_angles(p, 1000) - reference == pytest.approx(np.full(64, 0.36))
    assert model.transition_angles(p, -1000) - reference == pytest.approx(np.full(64, -0.36))


# AGREEMENT CHECK
# A wrong block parameter must show in model_rms_lsb, so moving one comparator's offset by one
# LSB of its tap voltage must take the rms difference past the limit.

def agreement_model(given):
    amplitude = given["amplitude_mv"] / 1000
    return Converter(amplitude_S=amplitude, amplitude_C=given["amplitude_ratio"] * amplitude,
                     offset_S=given["offset_s_mv"] / 1000, offset_C=given["offset_c_mv"] / 1000,
                     Vhys=np.full(len(COMPARATORS), 2 * given["hysteresis_mv"] / 1000),
                     tau=np.full(len(COMPARATORS), given["delay_ns"] * 1e-9))


def test_one_lsb_of_comparator_offset_fails_the_agreement_limit():
    given = case("model_moved_offset")
    reference = model.transition_angles(agreement_model(given), given["rotation_hz"])
    moved = agreement_model(given)
    moved.Vos[COMPARATORS.index(given["comparator"])] += given["offset_step_mv"] / 1000
    theta = model.transition_angles(moved, given["rotation_hz"])
    assert model.rms_difference(reference, reference) == 0.0
    assert model.rms_difference(theta, reference) > given["limit_lsb"]


def test_left_out_comparator_offsets_stay_under_the_agreement_limit():
    given = case("model_moved_offset")
    reference = model.transition_angles(agreement_model(given), given["rotation_hz"])
    sampled = agreement_model(given)
    sampled.Vos = given["offset_sigma_mv"] / 1000 * np.random.default_rng(7).standard_normal(len(COMPARATORS))
    assert model.rms_difference(model.transition_angles(sampled, given["rotation_hz"]), reference) < given["limit_lsb"] / 2
