#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/seqreset}
mkdir -p "$run"
cd "$run"

iverilog -g2012 -Wall -Wno-timescale -o reset_tb.vvp \
  "$root/rtl/fujel_seq.sv" "$root/tb/fujel_seq_reset_tb.sv" > compile.log 2>&1 \
  || { cat compile.log >&2; exit 1; }

vvp -n reset_tb.vvp > reset_tb.log 2>&1 || { cat reset_tb.log >&2; exit 1; }

# every figure must be printed once, or the run did not finish
status=0
for figure in unknown_outputs reset_value_errors gate_edges_in_reset; do
  line=$(grep -E "^$figure = [0-9]+$" reset_tb.log || true)
  if [ "$(printf '%s' "$line" | grep -c .)" != 1 ]; then
    echo "seqreset: no single '$figure' line in $run/reset_tb.log" >&2
    status=1
  fi
  echo "$line"
done
grep -v -E "^\w+ = |finish called" reset_tb.log >&2 || true
exit $status
