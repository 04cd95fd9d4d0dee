#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/encoder
base=ihp-sg13g2/encoder/base
mkdir -p "$work"
cd "$work"

# FLOW
# Yosys's abc hangs with a long TMPDIR or without TERM
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/encoder/config.mk" \
    ROCTAN_ROOT="$root" \
    WORK_HOME="$work" \
    > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi

# SLACK AT EACH CORNER
# Each corner is timed in a session of its own with only its Liberty loaded,
# because a session with both mixes their clock latencies.
cat > slack.tcl <<'TCL'
read_liberty $env(CORNER_LIB)
read_db results/ihp-sg13g2/encoder/base/6_final.odb
read_sdc results/ihp-sg13g2/encoder/base/6_final.sdc
read_spef results/ihp-sg13g2/encoder/base/6_final.spef
set_propagated_clock [all_clocks]
puts "slack setup [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "slack hold [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
TCL

lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
CORNER_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib openroad -exit -no_init slack.tcl > slack_slow.log 2>&1
CORNER_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib openroad -exit -no_init slack.tcl > slack_fast.log 2>&1

# FIGURES
# A missing report or line stops the script, so a broken run never reads as clean.
python3 - "$work" "$base" <<'PY'
import json
import pathlib
import re
import sys

work = pathlib.Path(sys.argv[1])
logs = work / "logs" / sys.argv[2]

def metric(name, key):
    data = json.loads((logs / name).read_text())
    if key not in data:
        sys.exit(f"flow: {key} missing from {name}")
    return float(data[key])

def corner(name):
    text = (work / f"slack_{name}.log").read_text()
    found = dict(re.findall(r"^slack (setup|hold) (-?[0-9.]+)$", text, re.M))
    if set(found) != {"setup", "hold"}:
        sys.exit(f"flow: no slack in slack_{name}.log")
    return float(found["setup"]), float(found["hold"])

violations = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
setup = [metric("6_report.json", "finish__timing__setup__ws")]
hold = [metric("6_report.json", "finish__timing__hold__ws")]
for name in ("slow", "fast"):
    corner_setup, corner_hold = corner(name)
    print(f"setup_slack_{name}_ns = {corner_setup:.4f}")
    print(f"hold_slack_{name}_ns = {corner_hold:.4f}")
    setup.append(corner_setup)
    hold.append(corner_hold)

print(f"route_violations = {int(violations)}")
print(f"antenna_nets = {int(antenna)}")
print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
PY
