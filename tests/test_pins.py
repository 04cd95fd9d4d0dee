import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from roctan_meas.pins import code_errors, read_params
from roctan_meas.transitions import RecordError

RELEASE = 0.2e-6
HOLD = 1e-6
PERIOD = 0.1e-6
EXPECTED = [3, 10, 46, 63, 32]


def stream(times_us, codes):
    return np.array([0.0, *np.array(times_us) * 1e-6]), np.array([0, *codes])


def test_codes_in_time_read_right():
    time, code = stream([0.53, 1.43, 2.43, 3.43, 4.43], EXPECTED)
    errors, read = code_errors(time, code, RELEASE, HOLD, PERIOD, EXPECTED)
    assert errors == 0
    assert list(read) == EXPECTED


def test_code_stuck_at_zero_misses_every_state():
    time, code = stream([], [])
    assert code_errors(time, code, RELEASE, HOLD, PERIOD, EXPECTED)[0] == 5


def test_code_after_its_read_is_a_miss():
    time, code = stream([0.53, 1.43, 3.15, 3.43, 4.43], EXPECTED)
    errors, read = code_errors(time, code, RELEASE, HOLD, PERIOD, EXPECTED)
    assert errors == 1
    assert read[2] == 10


def test_swapped_states_miss_twice():
    time, code = stream([0.53, 1.43, 2.43, 3.43, 4.43], [3, 10, 63, 46, 32])
    assert code_errors(time, code, RELEASE, HOLD, PERIOD, EXPECTED)[0] == 2


def test_unknown_bit_is_a_miss():
    time, code = stream([0.53, 1.43, 2.43, 3.43, 4.43], [3, -1, 46, 63, 32])
    assert code_errors(time, code, RELEASE, HOLD, PERIOD, EXPECTED)[0] == 1


def test_record_starting_after_release_gives_no_value():
    with pytest.raises(RecordError, match="after the reset"):
        code_errors(np.array([0.5e-6]), np.array([3]), RELEASE, HOLD, PERIOD, EXPECTED)


def test_params_read_back(tmp_path):
    path = tmp_path / "pins_params.txt"
    path.write_text("2E-07 1E-06 1E-07 3 10 46 63 32\n")
    assert read_params(path) == (RELEASE, HOLD, PERIOD, EXPECTED)


@pytest.mark.parametrize("text", ["2E-07 1E-06 1E-07\n", "2E-07 1E-06 1E-07 3 64\n", "2E-07 1E-07 1E-07 3\n"])
def test_bad_params_give_no_value(tmp_path, text):
    path = tmp_path / "pins_params.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_params(path)


# POST SCRIPT ON RECORDED RUNS

CASES = pathlib.Path(__file__).parent / "cases"
POST = pathlib.Path(__file__).parents[1] / "benches" / "encoder_pins_post.py"


def run_post(folder, vcd, params):
    for case, name in ((vcd, "code.vcd"), (params, "pins_params.txt")):
        if case:
            shutil.copy(CASES / case, folder / name)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_no_error_for_a_right_stream(tmp_path):
    result = run_post(tmp_path, "pins_known.vcd", "pins_known.params")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "code_errors = 0"


def test_post_counts_a_late_code(tmp_path):
    result = run_post(tmp_path, "pins_late.vcd", "pins_known.params")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "code_errors = 1"


@pytest.mark.parametrize("vcd, params", [(None, "pins_known.params"), ("pins_known.vcd", None),
                                         ("pins_known.vcd", "pins_garbled.params"),
                                         ("stream_garbled.vcd", "pins_known.params")])
def test_post_fails_without_a_record(tmp_path, vcd, params):
    result = run_post(tmp_path, vcd, params)
    assert result.returncode != 0
    assert "code_errors" not in result.stdout
