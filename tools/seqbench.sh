#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/seqbench}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then export TERM=xterm; fi

fail() {
  echo "seqbench: $*" >&2
  exit 1
}

for file in tb/fujel_seq_tb.sv rtl/fujel_seq.sv model/fujel_model.sv "$liberty" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"; do
  [[ -s $file ]] || fail "missing $file"
done
for tool in yosys iverilog vvp; do
  command -v $tool > /dev/null || fail "missing tool $tool"
done

mkdir -p "$run"
cd "$run"
rm -f fujel_seq_gates.v cells.txt synth.log rtl.* netlist.*

# synthesis onto sky130_fd_sc_hd
cat > synth.ys << EOF
read_liberty -lib $liberty
read_slang $root/rtl/fujel_seq.sv
hierarchy -check -top fujel_seq
synth -top fujel_seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
select -assert-none t:\$*
tee -o cells.txt stat -liberty $liberty
write_verilog -noattr fujel_seq_gates.v
EOF
timeout 300 yosys -q -l synth.log synth.ys > /dev/null || { tail -20 synth.log >&2; fail "synthesis failed"; }
[[ -s fujel_seq_gates.v ]] || fail "no netlist"
cell_count=$(grep -cE '^\s*sky130_fd_sc_hd__\w+ ' fujel_seq_gates.v || true)
(( cell_count > 0 )) || fail "no cells in the netlist"

# one simulation; its failure count goes to stdout
simulate() {
  local name=$1
  shift
  iverilog -g2012 -s fujel_seq_tb -o $name.vvp "$root/tb/fujel_seq_tb.sv" "$@" "$root/model/fujel_model.sv" \
    > $name.compile.log 2>&1 || { cat $name.compile.log >&2; fail "$name: compile failed"; }
  timeout 300 vvp -n $name.vvp > $name.log 2>&1 || { tail -20 $name.log >&2; fail "$name: simulation failed"; }
  grep '^FAIL' $name.log >&2 || true
  local count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' $name.log)
  [[ -n $count ]] || { tail -20 $name.log >&2; fail "$name: no failure count"; }
  echo $count
}

rtl=$(simulate rtl "$root/rtl/fujel_seq.sv")
netlist=$(simulate netlist -DFUNCTIONAL -DUNIT_DELAY=#1 fujel_seq_gates.v \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v")

echo "cells = $cell_count"
echo "failures_rtl = $rtl"
echo "failures_netlist = $netlist"
echo "failures = $((rtl + netlist))"
