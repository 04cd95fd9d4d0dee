"""Code stream of a turn formed by the encoder RTL from recorded comparator outputs."""

import pathlib
import subprocess

import numpy as np

from roctan_meas.transitions import RecordError

# Comparator outputs in the order that the replay bench takes them (s, c, m, then t7 down to t1).
COMPARATORS = ["s", "c", "m"] + [f"t{k}" for k in range(7, 0, -1)]


# RECORDS

def read_record(path):
    """Time, supply and the buffered comparator outputs from a deck's wrdata table with vector names."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")
    names = lines[0].split()
    wanted = ["vdd"] + [f"{name}_buf" for name in COMPARATORS]
    missing = [name for name in wanted if name not in names]
    if names[:1] != ["time"] or missing:
        raise RecordError(f"{path}: the header lacks {', '.join(['time'] * (names[:1] != ['time']) + missing)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: a value is not a number") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: the rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise or a value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    return columns["time"], columns["vdd"], np.array([columns[f"{name}_buf"] for name in COMPARATORS])


def events_from_record(time, supply, outputs):
    """Times of the mid-rail crossings and the ten output bits after each, starting with the state at time[0].

    A crossing is placed by linear interpolation between the two samples around it.
    """
    above = outputs > 0.5 * supply
    margin = outputs - 0.5 * supply
    crossings = []
    for row in range(len(COMPARATORS)):
        for index in np.flatnonzero(above[row, 1:] != above[row, :-1]):
            before, after = margin[row, index], margin[row, index + 1]
            fraction = before / (before - after)
            crossings.append((time[index] + fraction * (time[index + 1] - time[index]), row, bool(above[row, index + 1])))
    crossings.sort()
    state = ["1" if bit else "0" for bit in above[:, 0]]
    times, states = [time[0]], ["".join(state)]
    for stamp, row, level in crossings:
        state[row] = "1" if level else "0"
        times.append(stamp)
        states.append("".join(state))
    return np.array(times), states


# REPLAY

def write_events(time, states, path):
    """One line an event for the replay bench, dropping times at which nothing changed.

    Times are written in whole picoseconds, the bench's precision. Crossings that fall in one
    picosecond become one event with the last state, because the bench cannot order them.
    """
    lines, stamps = [], []
    previous = None
    for stamp, state in zip(time, states):
        if state == previous:
            continue
        picoseconds = int(round(stamp * 1e12))
        if stamps and picoseconds == stamps[-1]:
            lines[-1] = f"{picoseconds / 1000:.3f} {state}"
        else:
            lines.append(f"{picoseconds / 1000:.3f} {state}")
            stamps.append(picoseconds)
        previous = state
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def replay(time, states, code_vcd, stop_s, bench_vvp, work_folder, clock_hz):
    """Run the events through the encoder in Icarus at clock_hz and write the code as a VCD.

    Each state holds the ten bits in the order of COMPARATORS.
    """
    if time[-1] > stop_s:
        raise RecordError(f"an event at {time[-1]:.6g} s lies past the stop time {stop_s:.6g} s")
    events = pathlib.Path(work_folder) / "events.txt"
    count = write_events(time, states, events)
    command = ["vvp", "-n", str(bench_vvp), f"+events={events}", f"+vcd={code_vcd}",
               f"+stop_ns={stop_s * 1e9:.4f}", f"+period_ns={1e9 / clock_hz:.6g}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RecordError(f"the replay did not run: {error}") from error
    expected = f"replayed {count} events"
    if result.returncode != 0 or expected not in result.stdout:
        raise RecordError(f"the replay failed (exit {result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    return count
