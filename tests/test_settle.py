import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from roctan_meas.settle import SettleError, load_record, settle_us

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SUPPLY = 1.2
COLD_SUPPLY = 1.14
LOW_POWER_CURRENT = 0.5e-6
FAST_CURRENT = 2e-6


def measure(name, design=LOW_POWER_CURRENT, supply_final=SUPPLY):
    time, supply, current, reference = load_record(CASES / name)
    return settle_us(time, supply, current, reference, supply_final, design)


def flat_record(current, reference):
    time = np.linspace(0, 400e-6, 401)
    supply = np.minimum(time / 100e-6, 1) * SUPPLY
    return time, supply, np.full_like(time, current), np.full_like(time, reference)


# KNOWN ANSWERS
def test_overshoot_settles_from_above():
    # The supply passes 95% at 95 us and the current leaves the band for good at 132.5 us.
    # The ramp end would give 32.5 us and the ramp start 132.5 us.
    assert measure("settle_known.csv") == pytest.approx(37.5, abs=0.2)


def test_slow_rise_settles_from_below():
    # The current enters the band (1.9 uA) at 138 us.
    assert measure("settle_rising.csv", FAST_CURRENT) == pytest.approx(43.0, abs=0.2)


def test_cold_corner_settles_against_its_reference():
    # At 0.66 times the design current, the current enters its band (0.3135 uA) at 128.5 us
    # and the 1.14 V supply passes 95% at 95 us.
    assert measure("settle_cold.csv", supply_final=COLD_SUPPLY) == pytest.approx(33.5, abs=0.2)


def test_settled_at_supply_edge_reads_zero():
    assert settle_us(*flat_record(LOW_POWER_CURRENT, LOW_POWER_CURRENT), SUPPLY, LOW_POWER_CURRENT) == 0.0


# REFERENCE LIMITS
@pytest.mark.parametrize("ratio", [0.951, 1.049])
def test_final_current_just_inside_reference_passes(ratio):
    record = flat_record(LOW_POWER_CURRENT, LOW_POWER_CURRENT / ratio)
    assert settle_us(*record, SUPPLY, LOW_POWER_CURRENT) == 0.0


@pytest.mark.parametrize("ratio", [0.949, 1.051])
def test_final_current_just_outside_reference_fails(ratio):
    record = flat_record(LOW_POWER_CURRENT, LOW_POWER_CURRENT / ratio)
    with pytest.raises(SettleError, match="of the reference current"):
        settle_us(*record, SUPPLY, LOW_POWER_CURRENT)


@pytest.mark.parametrize("ratio", [0.51, 1.99])
def test_reference_inside_design_range_passes(ratio):
    record = flat_record(ratio * LOW_POWER_CURRENT, ratio * LOW_POWER_CURRENT)
    assert settle_us(*record, SUPPLY, LOW_POWER_CURRENT) == 0.0


@pytest.mark.parametrize("ratio", [0.49, 2.01])
def test_reference_outside_design_range_fails(ratio):
    record = flat_record(ratio * LOW_POWER_CURRENT, ratio * LOW_POWER_CURRENT)
    with pytest.raises(SettleError, match="times the design value"):
        settle_us(*record, SUPPLY, LOW_POWER_CURRENT)


# RECORDS THAT MUST FAIL
def test_dead_bias_fails():
    with pytest.raises(SettleError, match="of the reference current"):
        measure("settle_dead.csv")


def test_bias_in_wrong_state_fails():
    # The current settles 7% below its reference.
    with pytest.raises(SettleError, match="of the reference current"):
        measure("settle_off_reference.csv")


def test_dead_reference_fails():
    # Both copies sit at leakage and agree, as a reference taken from the run itself would.
    with pytest.raises(SettleError, match="times the design value"):
        measure("settle_reference_dead.csv")


def test_wrong_mode_fails():
    with pytest.raises(SettleError, match="times the design value"):
        measure("settle_known.csv", FAST_CURRENT)


def test_short_record_fails():
    with pytest.raises(SettleError, match="after the supply edge"):
        measure("settle_short.csv")


def test_garbled_file_fails():
    with pytest.raises(SettleError, match="settle_garbled.csv:3"):
        load_record(CASES / "settle_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(SettleError):
        load_record(CASES / "no_such_record.csv")


def test_supply_short_of_final_fails():
    time, supply, current, reference = load_record(CASES / "settle_known.csv")
    with pytest.raises(SettleError, match="never reaches"):
        settle_us(time, supply * 0.9, current, reference, SUPPLY, LOW_POWER_CURRENT)


# POST SCRIPT
def run_post(tmp_path, case, fast, supply=SUPPLY):
    shutil.copy(CASES / case, tmp_path / "startup.dat")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    environment["SIGNOFF_VDD"] = str(supply)
    if fast is not None:
        environment["SIGNOFF_FAST"] = fast
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figure(tmp_path):
    result = run_post(tmp_path, "settle_rising.csv", "1.0")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("settle_us =")[1]) == pytest.approx(43.0, abs=0.2)


def test_post_prints_cold_figure(tmp_path):
    result = run_post(tmp_path, "settle_cold.csv", "0", COLD_SUPPLY)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("settle_us =")[1]) == pytest.approx(33.5, abs=0.2)


def test_post_without_mode_fails(tmp_path):
    result = run_post(tmp_path, "settle_known.csv", None)
    assert result.returncode != 0
    assert "SIGNOFF_FAST" in result.stderr


@pytest.mark.parametrize("case", ["settle_dead.csv", "settle_reference_dead.csv", "settle_garbled.csv"])
def test_post_prints_nothing_for_failed_record(tmp_path, case):
    result = run_post(tmp_path, case, "0")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
