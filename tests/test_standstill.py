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
