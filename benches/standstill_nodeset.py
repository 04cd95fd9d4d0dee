"""Usage: python3 benches/standstill_nodeset.py TT_FOLDER SS_COLD_FOLDER > benches/standstill_start.sp

Each folder holds one run of the standstill bench at its corner, as left by
signoff sim signoff/roctan.toml standstill --corner CORNER --out DIR
(DIR/spec/standstill/CORNER_bridge_mv_30_fast_*), which may be stopped once its deck is written.
The operating points are found from the nodeset that the deck already holds, so a large change
of the circuit needs a nodeset written by hand first.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from roctan_meas.side_deck import osdi_lines  # noqa: E402

COLD_SUPPLY = 1.17
RAIL_FRACTION = 0.02
SAME_FRACTION = 0.0015

# node groups, in the order they are written
GROUPS = (
    ("BIAS", re.compile(r"xdut\.xanalog\.(i\w+|xbias\..*)$")),
    ("CHANNEL AMPLIFIERS", re.compile(r"xdut\.xanalog\.xamp_[cs]\..*$")),
    ("SIGNAL PATH", re.compile(r"xdut\.xanalog\.\w+$")),
    ("OCTANT COMPARATORS", re.compile(r"xdut\.([cms]|xanalog\.xcmp_[cms]\..*)$")),
    ("FOLD AND LOCKOUT", re.compile(r"xdut\.xanalog\.xfold\..*$")),
    ("CORE", re.compile(r"xdut\.xanalog\.xcore\.[ab]\d+$")),
    ("FINE COMPARATORS", re.compile(r"xdut\.xanalog\.xcore\.xcmp\d_\w+$")),
    ("ENCODER BUFFERS", re.compile(r"xdut\.xencoder\..*$")),
)

# device internals, resistor thermal nodes and the extraction's unnamed nets
SKIPPED = re.compile(r"^n\.|\.dt$|\.xcore\.net_")

# the octant bits and the lockout ramps at rest at the start angle
REST = {"xdut.s": 0.0, "xdut.c": 1.0, "xdut.m": 0.0, "xdut.xanalog.xfold.xlock_s.ramp": 1.0,
        "xdut.xanalog.xfold.xlock_c.ramp": 0.0, "xdut.xanalog.xfold.xlock_m.ramp": 1.0}


# DECKS

def operating_point_deck(run_text, fast, corner):
    head = run_text.split(".control", 1)[0]
    head = re.sub(r"(?m)^\.param fast=\S+", f".param fast={fast}", head)

    # Event-driven devices make ngspice repeat the whole operating point, fallback and all,
    # at every event iteration. The clock and the encoder's co-simulation feed no analog node.
    head = re.sub(r"(?m)^a\w* .*$", "", head)
    name = f"rest_{corner}_{fast}"
    return name, head + f".control\nset num_threads=1\nset filetype=ascii\nop\nwrite {name}.raw\n.endc\n.end\n"


def run(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    raw = os.path.join(folder, name + ".raw")
    if result.returncode != 0 or not os.path.exists(raw):
        sys.exit(f"standstill_nodeset: ngspice failed on {name}.sp, see {name}.log")
    return last_point(raw)


def last_point(path):
    lines = open(path).read().split("\n")
    start = lines.index("Variables:")
    names = []
    for line in lines[start + 1:]:
        if line.startswith("Values:"):
            break
        names.append(line.split()[1])
    numbers = " ".join(lines[start + len(names) + 2:]).split()
    step = len(names) + 1
    if len(numbers) < step or len(numbers) % step:
        sys.exit(f"standstill_nodeset: {path} holds {len(numbers)} numbers for {len(names)} vectors")
    values = [float(number) for number in numbers[-len(names):]]
    return {name[2:-1]: value for name, value in zip(names, values) if name.startswith("v(")}


def prepare(folder):
    text = open(os.path.join(folder, "run.sp")).read()
    if not os.path.exists(os.path.join(folder, ".spiceinit")):
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.writelines(osdi_lines(text.splitlines()))
    supply = float(re.search(r"(?m)^\.param vdd=(\S+)", text).group(1))
    return text, supply


# LEVELS

def fraction(value):
    if value < RAIL_FRACTION:
        return "0"
    if value > 1 - RAIL_FRACTION:
        return "1"
    return f"{value:.3f}"


def by_mode(fast, low):
    fast_text, low_text = fraction(fast), fraction(low)
    if abs(fast - low) < SAME_FRACTION or fast_text == low_text:
        return fast_text
    return f"(fast > 0.5 ? {fast_text} : {low_text})"


def level(typical, cold):
    warm = by_mode(*typical)
    chilled = by_mode(*cold)
    text = warm if chilled == warm else f"(vdd < {COLD_SUPPLY} ? {chilled} : {warm})"
    return {"0": "0", "1": "{vdd}"}.get(text, f"{{{text}*vdd}}")


def check_rest(state, supply, name):
    for node, rest in REST.items():
        if abs(state[node] / supply - rest) > 0.1:
            sys.exit(f"standstill_nodeset: {node} reads {state[node]:.3f} V in {name}, not its rest level")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    typical_text, typical_supply = prepare(sys.argv[1])
    cold_text, cold_supply = prepare(sys.argv[2])
    if not cold_supply < COLD_SUPPLY <= typical_supply:
        sys.exit(f"standstill_nodeset: expected a tt run and an ss_cold run, got {typical_supply} V and {cold_supply} V")

    jobs = [(sys.argv[1], *operating_point_deck(typical_text, mode, "tt")) for mode in (1, 0)]
    jobs += [(sys.argv[2], *operating_point_deck(cold_text, mode, "ss_cold")) for mode in (1, 0)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        states = list(pool.map(lambda job: run(*job), jobs))
    for state, (folder, name, _), supply in zip(states, jobs, (typical_supply,) * 2 + (cold_supply,) * 2):
        check_rest(state, supply, name)
    typical_fast, typical_low, cold_fast, cold_low = states

    print("* Written by benches/standstill_nodeset.py from the operating points at rest at tt and ss_cold.")
    written = set()
    for title, pattern in GROUPS:
        lines = []
        for node in sorted(typical_fast):
            if node in written or SKIPPED.search(node) or not pattern.match(node):
                continue
            if not all(node in state for state in states):
                continue
            written.add(node)
            typical = (typical_fast[node] / typical_supply, typical_low[node] / typical_supply)
            cold = (cold_fast[node] / cold_supply, cold_low[node] / cold_supply)
            lines.append(f".nodeset v({node})={level(typical, cold)}")
        if lines:
            print(f"\n* {title}")
            print("\n".join(lines))


if __name__ == "__main__":
    main()
