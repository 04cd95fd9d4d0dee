import pathlib

import numpy as np
import pytest

from roctan_meas import transitions

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    found, missed = transitions.turn_figures(CASES / name)
    assert not missed
    return found


# KNOWN EDGES
# Boundaries 5, 20, 21 and 41 are moved by +0.30, -0.45, +0.20 and +0.12 LSB on a common lag of 0.5 LSB.
# The circular mean is 0.5 + 0.17/64 LSB, so edge 20 is off by 0.4527 LSB and code 20 is 1.65 LSB wide.

@pytest.mark.parametrize("name", ["stream_known.txt", "stream_reversed.txt", "stream_lag_2lsb.txt", "stream_lead_0p3lsb.txt"])
def test_known_edges(name):
    found = figures(name)
    assert found["codes_in_order"] == 64
    assert found["transition_error_lsb"] == pytest.approx(0.45 + 0.17 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.65, abs=0.003)


def test_each_edge_in_place():
    time, angle, supply, bits = transitions.read_record(CASES / "stream_known.txt")
    code, settled = transitions.decode(supply, bits)
    angle, code, direction = transitions.last_turn(angle[settled], code[settled])
    assert direction == 1
    errors = transitions.transition_errors(transitions.transition_angles(angle, code, direction))
    expected = np.zeros(64)
    expected[[5, 20, 21, 41]] = [0.30, -0.45, 0.20, 0.12]
    assert errors == pytest.approx(expected - 0.17 / 64, abs=0.003)


def test_reversed_turn_reads_the_same_edges():
    time, angle, supply, bits = transitions.read_record(CASES / "stream_reversed.txt")
    code, settled = transitions.decode(supply, bits)
    angle, code, direction = transitions.last_turn(angle[settled], code[settled])
    assert direction == -1
    errors = transitions.transition_errors(transitions.transition_angles(angle, code, direction))
    assert errors[20] == pytest.approx(-0.45 - 0.17 / 64, abs=0.003)
    assert errors[5] == pytest.approx(0.30 - 0.17 / 64, abs=0.003)


# WORST OF UNEQUAL ERRORS

def test_worst_error_comes_first():
    found = figures("stream_worst_first.txt")
    assert found["transition_error_lsb"] == pytest.approx(0.40 - 0.15 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.40, abs=0.003)


def test_worst_error_comes_last():
    found = figures("stream_worst_last.txt")
    assert found["transition_error_lsb"] == pytest.approx(0.40 - 0.15 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.40, abs=0.003)


# ORDER

def test_glitch_breaks_the_order():
    # The last turn runs from code 12 round to code 12, with a step back from 30 to 29.
    assert figures("stream_glitch.txt")["codes_in_order"] == 47


def test_wrap_into_half_open_range():
    assert transitions.wrap(np.array([32.0, -32.0, 33.0, -62.0]))  == pytest.approx([32.0, 32.0, -31.0, 2.0])


# BAD RECORDS

def test_truncated_record_fails():
    with pytest.raises(transitions.RecordError, match="whole one is needed"):
        transitions.turn_figures(CASES / "stream_truncated.txt")


def test_garbled_record_fails():
    with pytest.raises(transitions.RecordError):
        transitions.turn_figures(CASES / "stream_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(transitions.RecordError, match="cannot be read"):
        transitions.turn_figures(tmp_path / "absent.txt")


def test_missing_boundary_is_reported_not_zero():
    angle = np.linspace(0.0, 400.0, 4001)
    code = np.mod(np.floor(angle / transitions.LSB_DEG), 64).astype(int)
    code[code == 33] = 32
    with pytest.raises(transitions.RecordError, match="no crossing"):
        transitions.transition_angles(*transitions.last_turn(angle, code)[:2], 1)
