#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/encoder_rtl}
mkdir -p "$work"

# BUILD AND RUN
run_bench() {
  name=$1
  iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/tests/rtl/$name.sv" "$root/rtl/encoder.sv"
  vvp -n "$work/$name.vvp" > "$work/$name.log"
  cat "$work/$name.log" >&2
}

run_bench encoder_tb
run_bench encoder_reset_tb

# FIGURES
# A figure that the log lacks fails the bench, so a run that stopped early
# can never read as zero failures.
figure() {
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$work/$1.log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "encoder_rtl: no '$2' line in $1.log" >&2
    exit 1
  fi
  echo "$2 = $value"
}

figure encoder_tb checks
figure encoder_tb failures
figure encoder_reset_tb reset_checks
figure encoder_reset_tb unknown_outputs
