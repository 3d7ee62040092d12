#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/seqflow}
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$run/results/sky130hd/fujel_seq/base
logs=$run/logs/sky130hd/fujel_seq/base

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in yosys openroad sta python3; do
  command -v $tool > /dev/null || { echo "seqflow: missing tool $tool" >&2; exit 1; }
done

# A run by hand starts from an empty folder, because make would keep old results.
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results

# stock flow, synthesis to routing
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$run" > flow.log 2>&1 || { tail -n 40 flow.log >&2; echo "seqflow: flow failed, see $run/flow.log" >&2; exit 1; }

for file in 6_final.v 6_final.spef; do
  test -s "$results/$file" || { echo "seqflow: no $file" >&2; exit 1; }
done

# routing violations and antenna nets from the router's metrics
python3 - "$logs/5_2_route.json" > route.txt <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
for key, name in (("detailedroute__route__drc_errors", "route_violations"),
                  ("detailedroute__antenna__violating__nets", "antenna_nets")):
    print(name, int(metrics[key]))
PYTHON

# one corner loaded at a time
sta_corner() {
  STA_LIBERTY=$kit_lib/sky130_fd_sc_hd__$1.lib STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/fujel_seq.sdc sta -no_init -exit "$root/flow/seqflow_sta.tcl" > "sta_$1.log" 2>&1 \
    || { grep "^sta:" "sta_$1.log" >&2 || tail -n 20 "sta_$1.log" >&2; echo "seqflow: sta failed at $1" >&2; exit 1; }
}

sta_corner ss_100C_1v60
sta_corner ff_n40C_1v95
sta_corner ff_100C_1v95

read_figure() {
  local value
  value=$(awk -v name="$2" '$1 == "result" && $2 == name { print $3 }' "$1")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?$ ]] || { echo "seqflow: no $2 in $run/$1" >&2; exit 1; }
  echo "$value"
}

route_violations=$(awk '$1 == "route_violations" { print $2 }' route.txt)
antenna_nets=$(awk '$1 == "antenna_nets" { print $2 }' route.txt)
[[ $route_violations =~ ^[0-9]+$ && $antenna_nets =~ ^[0-9]+$ ]] || { echo "seqflow: route metrics unread" >&2; exit 1; }

setup_slow=$(read_figure sta_ss_100C_1v60.log setup_slack_ns)
hold_slow=$(read_figure sta_ss_100C_1v60.log hold_slack_ns)
setup_fast=$(read_figure sta_ff_n40C_1v95.log setup_slack_ns)
hold_fast=$(read_figure sta_ff_n40C_1v95.log hold_slack_ns)
leakage_w=$(read_figure sta_ff_100C_1v95.log leakage_w)
cells=$(read_figure sta_ff_100C_1v95.log cells)
area=$(read_figure sta_ff_100C_1v95.log area_um2)

# leakage current at the library's 1.95 V
leakage_ua=$(python3 -c "print(f'{$leakage_w / 1.95 * 1e6:.4f}')")

echo "route_violations = $route_violations"
echo "antenna_nets = $antenna_nets"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "leakage_ff_ua = $leakage_ua"
echo "cells = $cells"
echo "area_um2 = $area"
