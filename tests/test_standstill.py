import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from roctan_meas.standstill import extra_changes
from roctan_meas.transitions import RecordError

SETTLE = 20e-6
HOLD = 50e-6


def test_one_change_is_expected():
    time = np.array([0.0, 5e-6, 90e-6])
    code = np.array([62, 63, 0])
    assert extra_changes(time, code, SETTLE, HOLD, 4 * HOLD) == 0


def test_chatter_counts_every_change():
    time = np.array([0.0, 90e-6, 95e-6, 100e-6, 105e-6])
    code = np.array([63, 0, 63, 0, 63])
    assert extra_changes(time, code, SETTLE, HOLD, 4 * HOLD) == 3


def test_no_change_gives_no_value():
    with pytest.raises(RecordError, match="not crossed"):
        extra_changes(np.array([0.0]), np.array([63]), SETTLE, HOLD, 4 * HOLD)


def test_wrong_first_change_gives_no_value():
    with pytest.raises(RecordError, match="not from 63 to 0"):
        extra_changes(np.array([0.0, 90e-6]), np.array([62, 63]), SETTLE, HOLD, 4 * HOLD)


def test_short_rest_gives_no_value():
    with pytest.raises(RecordError, match="stood still"):
        extra_changes(np.array([0.0, 90e-6]), np.array([63, 0]), SETTLE, HOLD, 2 * HOLD)


# POST SCRIPT ON RECORDED RUNS

CASES = pathlib.Path(__file__).parent / "cases"
POST = pathlib.Path(__file__).parents[1] / "benches" / "standstill_post.py"


def run_post(folder, case):
    for suffix, name in ((".vcd", "code.vcd"), (".params", "standstill_params.txt")):
        source = CASES / f"standstill_{case}{suffix}"
        if source.exists():
            shutil.copy(source, folder / name)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_a_rest_without_chatter(tmp_path):
    result = run_post(tmp_path, "rest")
    assert result.returncode == 0
    assert result.stdout.split("\n")[0] == "extra_changes = 0"


def test_post_counts_chatter(tmp_path):
    result = run_post(tmp_path, "chatter")
    assert result.returncode == 0
    assert "extra_changes = 2" in result.stdout


def test_post_fails_when_the_edge_is_not_crossed(tmp_path):
    result = run_post(tmp_path, "uncrossed")
    assert result.returncode != 0
    assert "extra_changes" not in result.stdout


def test_post_fails_without_a_record(tmp_path):
    (tmp_path / "standstill_params.txt").write_text("3e-05 5e-05 0.0002535\n")
    result = run_post(tmp_path, "missing")
    assert result.returncode != 0
    assert "extra_changes" not in result.stdout
