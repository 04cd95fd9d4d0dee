#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/encoder/flow
results=$work/results/ihp-sg13g2/encoder/base
mkdir -p "$work"
cd "$work"
rm -f "$results/6_final.cdl"

# ROUTED NETLIST
# The same configuration and seed as the flow bench, in a folder of its own so that the two
# never share files. Yosys's abc hangs with a long TMPDIR or without TERM.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
if ! make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/encoder/config.mk" \
    ROCTAN_ROOT="$root" \
    WORK_HOME="$work" \
    finish "$results/6_final.cdl" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "netlist: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# SPICE
python3 "$root/flow/encoder/netlist.py" "$results/6_final.cdl" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  "$root/build/encoder/encoder_cells.sp"
