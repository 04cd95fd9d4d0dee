import math
import pathlib

import numpy as np
import pytest

from roctan_meas.transitions import LSB_DEG
from roctan_model import agreement, model
from roctan_model.model import COMPARATORS, TAPS, Converter

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    values = {}
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, text = line.partition("=")
        numbers = [float(word) for word in text.split()]
        values[key.strip()] = numbers[0] if len(numbers) == 1 else np.array(numbers)
    return values


def recorded_converter(values):
    """The converter of a recorded turn, from the parameters its post script fitted and simulated."""
    Vos, Vhys, tau = (np.zeros(len(COMPARATORS)) for _ in range(3))
    Vos[:TAPS], Vhys[:TAPS], tau[:TAPS] = (values[f"fine_{name}"] for name in ("offset_mv", "hyst_mv", "delay_ns"))
    Vos[TAPS:], Vhys[TAPS:], tau[TAPS:] = (values[f"octant_{name}"] for name in ("offset_mv", "hyst_mv", "delay_ns"))
    return Converter(
        amplitude_S=values["amplitude_s_mv"] / 1e3, amplitude_C=values["amplitude_c_mv"] / 1e3,
        offset_S=values["offset_s_mv"] / 1e3, offset_C=values["offset_c_mv"] / 1e3,
        x=values["ratio_ppm"] / 1e6, Vos=Vos / 1e3, Vhys=Vhys / 1e3, tau=tau / 1e9,
    )


# RECORDED TURN

def test_recorded_turn_agrees_with_its_model():
    values = case("agreement_tt_low_power")
    theta = model.transition_angles(recorded_converter(values), values["rotation_hz"])
    figure = model.rms_difference(theta, values["turn_deg"])
    assert figure == pytest.approx(values["model_rms_lsb"], abs=1e-3)
    assert figure <= values["limit_lsb"]


def test_one_comparator_offset_a_lsb_off_fails_the_figure():
    values = case("agreement_tt_low_power")
    p = recorded_converter(values)
    comparator = int(values["moved_comparator"]) - 1
    step = math.radians(LSB_DEG) * p.amplitude_S / (math.sin(math.radians(22.5)) + math.cos(math.radians(22.5)))
    p.Vos[comparator] += step
    theta = model.transition_angles(p, values["rotation_hz"])
    assert model.rms_difference(theta, values["turn_deg"]) > values["limit_lsb"]


# IN-PLACE FITS

def synthetic_turn(amplitude_S=0.21, amplitude_C=0.2, offset_S=3e-3, offset_C=-2e-3, lag_deg=0.3):
    phi_deg = np.linspace(0.0, 360.0, 3601)[:-1]
    phi = np.radians(phi_deg - lag_deg)
    return phi_deg, amplitude_S * np.sin(phi) + offset_S, amplitude_C * np.cos(phi) + offset_C


def test_channel_fit_returns_amplitude_offset_and_lag():
    phi_deg, S, C = synthetic_turn()
    in_phase, quadrature, offset = agreement.fit_channel(phi_deg, S)
    assert math.hypot(in_phase, quadrature) == pytest.approx(0.21, rel=1e-9)
    assert offset == pytest.approx(3e-3, rel=1e-9)
    assert math.degrees(math.atan2(-quadrature, in_phase)) == pytest.approx(0.3, rel=1e-6)
    in_phase, quadrature, offset = agreement.fit_channel(phi_deg + 90.0, C)
    assert math.hypot(in_phase, quadrature) == pytest.approx(0.2, rel=1e-9)
    assert offset == pytest.approx(-2e-3, rel=1e-9)


def test_ratio_fit_returns_the_taps_through_the_fold():
    phi_deg, S, C = synthetic_turn(lag_deg=0.0)
    octant = (phi_deg // 45).astype(int)
    swapped = np.isin(octant % 4, (1, 2))
    F1 = np.where(swapped, np.abs(C), np.abs(S))
    F2 = np.where(swapped, np.abs(S), np.abs(C))
    ratios = model.design_ratios() + np.linspace(-2e-4, 3e-4, TAPS)
    taps = [F1 - ratio * (F1 + F2) for ratio in ratios]
    assert agreement.fit_ratios(phi_deg, S, C, 0.98 * F1, 0.98 * F2, taps) == pytest.approx(ratios, abs=1e-12)


def test_encoder_latency_lengthens_every_delay():
    fit = {"amplitude_S": 0.2, "amplitude_C": 0.2, "offset_S": 0.0, "offset_C": 0.0, "ratios": np.linspace(0.1, 0.9, TAPS)}
    fine, octant = (1e-4, 5e-3, 100e-9), (2e-4, 6e-3, 120e-9)
    plain = agreement.converter(fit, fine, octant)
    late = agreement.converter(fit, fine, octant, latency_s=1e-6)
    assert late.tau == pytest.approx(plain.tau + 1e-6)
    assert plain.tau[0] == pytest.approx(100e-9)
    assert late.Vos == pytest.approx(plain.Vos)
