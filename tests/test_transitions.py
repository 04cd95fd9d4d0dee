import pathlib

import numpy as np
import pytest

from roctan_meas import transitions

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    found, missed = transitions.turn_figures(CASES / f"{name}.vcd", CASES / f"{name}.params")
    assert not missed
    return found


def errors_of(name):
    angle, code, direction = transitions.load_turn(CASES / f"{name}.vcd", CASES / f"{name}.params")
    return transitions.transition_errors(transitions.transition_angles(angle, code, direction)), direction


# KNOWN EDGES
# Boundaries 5, 20, 21 and 41 are moved by +0.30, -0.45, +0.20 and +0.12 LSB on a common lag of 0.5 LSB.
# The circular mean is 0.5 + 0.17/64 LSB, so edge 20 is off by 0.4527 LSB and code 20 is 1.65 LSB wide.

@pytest.mark.parametrize("name", ["stream_known", "stream_reversed", "stream_lag_2lsb", "stream_lead_0p3lsb"])
def test_known_edges(name):
    found = figures(name)
    assert found["codes_in_order"] == 64
    assert found["transition_error_lsb"] == pytest.approx(0.45 + 0.17 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.65, abs=0.003)


def test_each_edge_in_place():
    errors, direction = errors_of("stream_known")
    assert direction == 1
    expected = np.zeros(64)
    expected[[5, 20, 21, 41]] = [0.30, -0.45, 0.20, 0.12]
    assert errors == pytest.approx(expected - 0.17 / 64, abs=0.003)


def test_reversed_turn_reads_the_same_edges():
    errors, direction = errors_of("stream_reversed")
    assert direction == -1
    assert errors[20] == pytest.approx(-0.45 - 0.17 / 64, abs=0.003)
    assert errors[5] == pytest.approx(0.30 - 0.17 / 64, abs=0.003)


# WORST OF UNEQUAL ERRORS

def test_worst_error_comes_first():
    found = figures("stream_worst_first")
    assert found["transition_error_lsb"] == pytest.approx(0.40 - 0.15 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.40, abs=0.003)


def test_worst_error_comes_last():
    found = figures("stream_worst_last")
    assert found["transition_error_lsb"] == pytest.approx(0.40 - 0.15 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.40, abs=0.003)


# ORDER

def test_glitch_breaks_the_order():
    # The last turn runs from code 12 round to code 12, with a step back from 30 to 29.
    assert figures("stream_glitch")["codes_in_order"] == 47


def test_wrap_into_half_open_range():
    assert transitions.wrap(np.array([32.0, -32.0, 33.0, -62.0]))  == pytest.approx([32.0, 32.0, -31.0, 2.0])


# BAD RECORDS

def test_truncated_record_fails():
    with pytest.raises(transitions.RecordError, match="whole one is needed"):
        figures("stream_truncated")


def test_garbled_record_fails():
    with pytest.raises(transitions.RecordError, match="bad time"):
        figures("stream_garbled")


def test_missing_record_fails(tmp_path):
    with pytest.raises(transitions.RecordError, match="cannot be read"):
        transitions.turn_figures(tmp_path / "absent.vcd", CASES / "stream_known.params")


def test_unknown_bit_in_the_turn_fails():
    time = np.array([0.0, 1e-6, 2e-6])
    code = np.array([3, -1, 4])
    with pytest.raises(transitions.RecordError, match="unknown"):
        transitions.last_turn(time, code, 1e5, 1.05e-5)


def test_missing_boundary_is_reported_not_zero():
    time = np.linspace(0.0, 12e-6, 12001)
    code = np.mod(np.floor(360 * 1e5 * time / transitions.LSB_DEG), 64).astype(int)
    code[code == 33] = 32
    angle, code, direction = transitions.last_turn(time, code, 1e5, 12e-6)
    with pytest.raises(transitions.RecordError, match="no crossing"):
        transitions.transition_angles(angle, code, direction)
