import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from roctan_meas.settle import SettleError, crossings, load_record, settle_after_us, settle_us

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
def test_final_current_just_outside_reference_reads_record_length(ratio):
    # The supply passes 95% at 95 us and the record ends at 400 us.
    record = flat_record(LOW_POWER_CURRENT, LOW_POWER_CURRENT / ratio)
    assert settle_us(*record, SUPPLY, LOW_POWER_CURRENT) == pytest.approx(305.0, abs=0.01)


@pytest.mark.parametrize("ratio", [0.51, 1.99])
def test_reference_inside_design_range_passes(ratio):
    record = flat_record(ratio * LOW_POWER_CURRENT, ratio * LOW_POWER_CURRENT)
    assert settle_us(*record, SUPPLY, LOW_POWER_CURRENT) == 0.0


@pytest.mark.parametrize("ratio", [0.49, 2.01])
def test_reference_outside_design_range_fails(ratio):
    record = flat_record(ratio * LOW_POWER_CURRENT, ratio * LOW_POWER_CURRENT)
    with pytest.raises(SettleError, match="times the design value"):
        settle_us(*record, SUPPLY, LOW_POWER_CURRENT)


# BIAS STILL OFF A VALID REFERENCE
def test_dead_bias_reads_record_length():
    # The bias stays at leakage against a running reference, so the figure is the 305 us
    # from the supply edge to the end of the record, and it fails the 100 us row.
    assert measure("settle_dead.csv") == pytest.approx(305.0, abs=0.01)


def test_bias_in_wrong_state_reads_record_length():
    # The current settles 7% below its reference.
    assert measure("settle_off_reference.csv") == pytest.approx(305.0, abs=0.01)


# RECORDS THAT MUST FAIL
def test_dead_reference_fails():
    # Both copies sit at leakage and agree, as a reference taken from the run itself would.
    with pytest.raises(SettleError, match="times the design value"):
        measure("settle_reference_dead.csv")


def test_wrong_mode_fails():
    with pytest.raises(SettleError, match="times the design value"):
        measure("settle_known.csv", FAST_CURRENT)


def test_short_record_fails():
    with pytest.raises(SettleError, match="after the edge"):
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


# MODE STEPS
def test_mode_step_ramp_settles():
    # The current drops to zero at the step and ramps to 2 uA over 10 us, so it enters
    # its band (1.9 uA) 9.5 us after the step.
    time = np.arange(0, 251) * 1e-6
    current = np.minimum(time / 10e-6, 1) * FAST_CURRENT
    assert settle_after_us(time, current, np.full_like(time, FAST_CURRENT), 0.0, FAST_CURRENT) == \
        pytest.approx(9.5, abs=0.01)


def test_mode_step_dead_reference_fails():
    time = np.arange(0, 251) * 1e-6
    with pytest.raises(SettleError, match="times the design value"):
        settle_after_us(time, np.full_like(time, 1e-12), np.full_like(time, 1e-12), 0.0, FAST_CURRENT)


def test_mode_edges_found_both_ways():
    time = np.arange(0, 11) * 1.0
    pin = np.array([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0])
    assert crossings(time, pin, 0.6) == pytest.approx([2.5, 6.5])


# POST SCRIPT
def step_windows(time, supply, current, reference, fast, step_current, step_reference):
    """Two 250 us windows in the other mode and back, after a start-up record."""
    final = supply[-1]
    start_level = final if fast else 0.0
    other_level = final - start_level
    start_current = reference[-1]
    rows = [list(row) + [start_level] for row in zip(time, supply, current, reference)]
    step_time = time[-1]
    for level, window_current, window_reference in ((other_level, step_current, step_reference),
                                                     (start_level, start_current, start_current)):
        rows.append([step_time + 10e-9, final, rows[-1][2], rows[-1][3], level])
        for offset in np.arange(1, 251) * 1e-6:
            value = window_current(offset) if callable(window_current) else window_current
            rows.append([step_time + offset, final, value, window_reference, level])
        step_time = rows[-1][0]
    return rows


def run_post(tmp_path, case, fast, supply=SUPPLY, step_current=None, step_reference=None):
    if case.endswith("garbled.csv"):
        shutil.copy(CASES / case, tmp_path / "startup.dat")
    else:
        start_fast = fast not in (None, "0")
        other_current = LOW_POWER_CURRENT if start_fast else FAST_CURRENT
        rows = step_windows(*load_record(CASES / case), start_fast,
                            other_current if step_current is None else step_current,
                            other_current if step_reference is None else step_reference)
        np.savetxt(tmp_path / "startup.dat", rows)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    environment["SIGNOFF_VDD"] = str(supply)
    if fast is not None:
        environment["SIGNOFF_FAST"] = fast
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def figure(result, name):
    return float(result.stdout.split(f"{name} =")[1].split()[0])


def test_post_prints_figure(tmp_path):
    result = run_post(tmp_path, "settle_rising.csv", "1.0")
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_us") == pytest.approx(43.0, abs=0.2)
    # Each step lands on the next 1 us sample.
    assert figure(result, "mode_step_us") < 1.0


def test_post_prints_mode_step_figure(tmp_path):
    # The fast window ramps from zero over 10 us, so it enters its band 9.5 us after its
    # step, and the step back to low-power mode reads no delay.
    result = run_post(tmp_path, "settle_known.csv", "0",
                      step_current=lambda offset: min(offset / 10e-6, 1) * FAST_CURRENT)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_us") == pytest.approx(37.5, abs=0.2)
    assert figure(result, "mode_step_us") == pytest.approx(9.5, abs=0.05)


def test_post_prints_record_length_for_dead_bias(tmp_path):
    result = run_post(tmp_path, "settle_dead.csv", "0", step_current=1e-12)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_us") == pytest.approx(305.0, abs=0.01)
    assert figure(result, "mode_step_us") > 200


def test_post_without_step_reference_fails(tmp_path):
    result = run_post(tmp_path, "settle_known.csv", "0", step_current=1e-12, step_reference=1e-12)
    assert result.returncode != 0
    assert "mode step 1" in result.stderr
    assert "mode_step_us" not in result.stdout


def test_post_prints_cold_figure(tmp_path):
    result = run_post(tmp_path, "settle_cold.csv", "0", COLD_SUPPLY)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_us") == pytest.approx(33.5, abs=0.2)


def test_post_without_mode_fails(tmp_path):
    result = run_post(tmp_path, "settle_known.csv", None)
    assert result.returncode != 0
    assert "SIGNOFF_FAST" in result.stderr


@pytest.mark.parametrize("case", ["settle_reference_dead.csv", "settle_garbled.csv"])
def test_post_prints_nothing_for_failed_record(tmp_path, case):
    result = run_post(tmp_path, case, "0")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
