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
LOW_POWER_CURRENT = 0.5e-6
FAST_CURRENT = 2e-6


def measure(name, design=LOW_POWER_CURRENT):
    time, supply, current = load_record(CASES / name)
    return settle_us(time, supply, current, SUPPLY, design)


# KNOWN ANSWERS
def test_overshoot_settles_from_above():
    # The supply passes 95% at 95 us and the current leaves the band for good at 132.5 us.
    # The ramp end would give 32.5 us and the ramp start 132.5 us.
    assert measure("settle_known.csv") == pytest.approx(37.5, abs=0.2)


def test_slow_rise_settles_from_below():
    # The current enters the band (1.9 uA) at 138 us.
    assert measure("settle_rising.csv", FAST_CURRENT) == pytest.approx(43.0, abs=0.2)


def test_settled_at_supply_edge_reads_zero():
    time = np.linspace(0, 400e-6, 401)
    supply = np.minimum(time / 100e-6, 1) * SUPPLY
    current = np.full_like(time, LOW_POWER_CURRENT)
    assert settle_us(time, supply, current, SUPPLY, LOW_POWER_CURRENT) == 0.0


# RECORDS THAT MUST FAIL
def test_dead_bias_fails():
    with pytest.raises(SettleError, match="design value"):
        measure("settle_dead.csv")


def test_wrong_mode_fails():
    with pytest.raises(SettleError, match="design value"):
        measure("settle_known.csv", FAST_CURRENT)


def test_short_record_fails():
    with pytest.raises(SettleError, match="after the supply edge"):
        measure("settle_short.csv")


def test_garbled_file_fails():
    with pytest.raises(SettleError):
        load_record(CASES / "settle_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(SettleError):
        load_record(CASES / "no_such_record.csv")


def test_supply_short_of_final_fails():
    time, supply, current = load_record(CASES / "settle_known.csv")
    with pytest.raises(SettleError, match="never reaches"):
        settle_us(time, supply * 0.9, current, SUPPLY, LOW_POWER_CURRENT)


# POST SCRIPT
def run_post(tmp_path, case, fast):
    shutil.copy(CASES / case, tmp_path / "startup.dat")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    environment["SIGNOFF_VDD"] = str(SUPPLY)
    if fast is not None:
        environment["SIGNOFF_FAST"] = fast
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figure(tmp_path):
    result = run_post(tmp_path, "settle_rising.csv", "1.0")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("settle_us =")[1]) == pytest.approx(43.0, abs=0.2)


def test_post_without_mode_fails(tmp_path):
    result = run_post(tmp_path, "settle_known.csv", None)
    assert result.returncode != 0
    assert "SIGNOFF_FAST" in result.stderr


def test_post_dead_bias_fails(tmp_path):
    result = run_post(tmp_path, "settle_dead.csv", "0")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
