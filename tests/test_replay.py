import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from roctan_meas import replay, transitions

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "build" / "replay.vvp"


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-C", str(ROOT), "build/replay.vvp"], check=True, capture_output=True)
    return BENCH


def recorded(events):
    return transitions.read_signals(events, [f"{name}_d" for name in replay.COMPARATORS])


def replayed(bench, folder, events, clock_hz=100e6):
    _, _, stop_s = transitions.read_turn_params(CASES / "events_known.params")
    replay.replay(*recorded(events), folder / "code.vcd", stop_s, bench, folder, clock_hz)
    return transitions.turn_figures(folder / "code.vcd", CASES / "events_known.params")


# KNOWN EVENTS
# The events of a converter with boundaries 5, 20, 21 and 41 moved by +0.30, -0.45, +0.20 and +0.12 LSB,
# turning at 1 kHz: the encoder must give the same figures as the code stream with those boundaries.

def test_known_events_give_known_figures(bench, tmp_path):
    found, missed = replayed(bench, tmp_path, CASES / "events_known.vcd")
    assert not missed
    assert found["codes_in_order"] == 64
    assert found["transition_error_lsb"] == pytest.approx(0.45 + 0.17 / 64, abs=0.003)
    assert found["dnl_lsb"] == pytest.approx(0.65, abs=0.003)


def test_slow_clock_moves_the_figures_by_at_most_one_clock(bench, tmp_path):
    # 2.5 MHz at a 1 kHz turn is 0.0256 LSB a clock.
    found, missed = replayed(bench, tmp_path, CASES / "events_known.vcd", 2.5e6)
    assert not missed
    assert found["codes_in_order"] == 64
    assert found["transition_error_lsb"] == pytest.approx(0.45 + 0.17 / 64, abs=0.0256)
    assert found["dnl_lsb"] == pytest.approx(0.65, abs=0.0256)


def test_code_lags_its_event_by_two_to_three_clocks(bench, tmp_path):
    time, states = recorded(CASES / "events_known.vcd")
    _, _, stop_s = transitions.read_turn_params(CASES / "events_known.params")
    replay.replay(time, states, tmp_path / "code.vcd", stop_s, bench, tmp_path, 2.5e6)
    code_time, _ = transitions.read_vcd(tmp_path / "code.vcd")
    event = time[len(time) // 2]
    lag = code_time[code_time > event][0] - event
    assert 2 * 400e-9 <= lag <= 3 * 400e-9 + 1e-9


def test_each_replayed_edge_in_place(bench, tmp_path):
    replayed(bench, tmp_path, CASES / "events_known.vcd")
    angle, code, direction = transitions.load_turn(tmp_path / "code.vcd", CASES / "events_known.params")
    errors = transitions.transition_errors(transitions.transition_angles(angle, code, direction))
    expected = [0.0] * 64
    for index, offset in zip([5, 20, 21, 41], [0.30, -0.45, 0.20, 0.12]):
        expected[index] = offset
    assert errors == pytest.approx([value - 0.17 / 64 for value in expected], abs=0.003)


def test_swapped_octant_bits_break_the_order(bench, tmp_path):
    text = (CASES / "events_known.vcd").read_text()
    swapped = text.replace("! s_d", "! c_x").replace('" c_d', '" s_d').replace("! c_x", "! c_d")
    events = tmp_path / "swapped.vcd"
    events.write_text(swapped)
    found, _ = replayed(bench, tmp_path, events)
    assert found["codes_in_order"] < 64


def test_crossings_within_one_picosecond_merge(tmp_path):
    # s and c crossing 0.05 ps apart, as the two sign comparators did at power-up
    time = np.array([0.0, 533.13760e-9, 533.18370e-9, 533.18375e-9, 600.0e-9])
    states = ["1111111111", "1100000000", "1000000000", "0000000000", "0000000001"]
    path = tmp_path / "events.txt"
    assert replay.write_events(time, states, path) == 4
    lines = path.read_text().split("\n")
    assert lines[:4] == ["0.000 1111111111", "533.138 1100000000", "533.184 0000000000", "600.000 0000000001"]


# BROKEN INPUTS

def test_missing_event_signal_fails(bench, tmp_path):
    events = tmp_path / "short.vcd"
    events.write_text((CASES / "events_known.vcd").read_text().replace("t7_d", "t8_d"))
    with pytest.raises(transitions.RecordError):
        replayed(bench, tmp_path, events)


def test_garbled_events_fail(bench, tmp_path):
    events = tmp_path / "garbled.vcd"
    events.write_text((CASES / "events_known.vcd").read_text().replace("#15671875", "#15671875q"))
    with pytest.raises(transitions.RecordError):
        replayed(bench, tmp_path, events)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(transitions.RecordError):
        replay.replay(*recorded(CASES / "events_known.vcd"), tmp_path / "code.vcd", 1.1e-3, tmp_path / "none.vvp", tmp_path, 100e6)


def test_events_past_the_stop_fail(bench, tmp_path):
    with pytest.raises(transitions.RecordError):
        replay.replay(*recorded(CASES / "events_known.vcd"), tmp_path / "code.vcd", 0.5e-3, bench, tmp_path, 100e6)


# ANALOG RECORD
# s rises at 2.001 us, t1 rises at 3.001 us and falls at 4.001 us, t7 rises at 5.001 us.

def test_record_crossings_at_known_times():
    time, states = replay.events_from_record(*replay.read_record(CASES / "record_known.dat"))
    assert time == pytest.approx([0.0, 2.001e-6, 3.001e-6, 4.001e-6, 5.001e-6], abs=1e-12)
    assert states == ["0000000000", "1000000000", "1000000001", "1000000000", "1001000000"]


def test_record_threshold_follows_the_supply():
    # At 0.5 us the supply is 0.6 V, so an output of 0.4 V lies above mid-rail there.
    time = np.array([0.0, 0.5e-6, 1e-6])
    supply = np.array([0.0, 0.6, 1.2])
    outputs = np.zeros((10, 3))
    outputs[0] = [0.0, 0.4, 0.4]
    event_time, states = replay.events_from_record(time, supply, outputs)
    assert states[0][0] == "0" and states[-1][0] == "0"
    assert len(states) == 3 and states[1][0] == "1"


def test_record_without_a_column_fails(tmp_path):
    record = tmp_path / "short.dat"
    record.write_text((CASES / "record_known.dat").read_text().replace("t4_buf", "t8_buf"))
    with pytest.raises(transitions.RecordError):
        replay.read_record(record)


def test_record_with_time_going_back_fails(tmp_path):
    lines = (CASES / "record_known.dat").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    record = tmp_path / "back.dat"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(transitions.RecordError):
        replay.read_record(record)


def test_record_with_text_fails(tmp_path):
    record = tmp_path / "text.dat"
    record.write_text((CASES / "record_known.dat").read_text().replace("1.200000000e+00", "nan?", 1))
    with pytest.raises(transitions.RecordError):
        replay.read_record(record)


@pytest.mark.parametrize("text", ["", "clock\n", "-2.5e6\n", "2.5e6 1\n"])
def test_bad_clock_file_fails(tmp_path, text):
    path = tmp_path / "clock.txt"
    path.write_text(text)
    with pytest.raises(transitions.RecordError):
        transitions.read_clock(path)
