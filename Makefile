ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the sky130A PDK)
endif
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := fujel_clkgen fujel_pump fujel_div fujel_comp fujel_dis fujel_npump fujel_ndiv fujel_ncomp fujel_nshift fujel_ndis
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all setup netlists seq layout wells figures crossings cycle neg test clean

all: netlists seq

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# pump core layout, drawn by Magic's device generators into build/layout
# magic exits 0 after a script error, so its log is searched
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PUMP_MAG := $(BUILD)/layout/fujel_pump.mag

layout: $(PUMP_MAG)

$(PUMP_MAG): layout/fujel_pump.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@! grep -q "^Error" $(@D)/magic.log && test -s $@ -a -s $(@D)/fujel_pump.gds || { cat $(@D)/magic.log; exit 1; }

# deep n-well ties, which LVS cannot see
wells: $(PUMP_MAG)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_wells.tcl < /dev/null > $(BUILD)/layout/wells.log 2>&1
	@grep "^well tie" $(BUILD)/layout/wells.log; grep -q "^well ties checked" $(BUILD)/layout/wells.log \
	  && ! grep -q "^well tie:" $(BUILD)/layout/wells.log

# committed pictures: the layout from the GDS with the klayout module, and the datasheet's curves
# from the last whole run (RUN, left by make test) and an open-loop sweep at tt; SOURCE names them
PYTHON_EXE ?= python3
RUN ?= $(BUILD)/signoff/fujel/spec
SOURCE ?= $(shell git rev-parse --short HEAD)
SWEEP := $(BUILD)/iopen_sweep/spec/iopen
PLOT := python3 tools/datasheet_plots.py

figures: $(PUMP_MAG)
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/layout/fujel_pump.gds fujel_pump doc/img/fujel_pump_layout.png
	signoff sim signoff/fujel.toml iopen --corner tt --at vout_held=3.5,4.0,4.5,5.0,5.5,6.0 --samples 0 -j 2 \
	  --out $(BUILD)/iopen_sweep
	$(PLOT) wake $(RUN)/cycle/tt_iload_2e-05 --model $(RUN)/model/tt/model/model_wake.csv --span 4 \
	  --title "wake-up at tt, 20 uA" --source "the whole run of $(SOURCE)" doc/img/wake_tt.png
	$(PLOT) ripple $(RUN)/cycle/ff_iload_2e-05 --span 2 \
	  --title "regulation at ff, 20 uA" --source "the whole run of $(SOURCE)" doc/img/ripple_ff.png
	$(PLOT) supply 0=$(RUN)/cycle/tt_iload_0/run.log 10=$(RUN)/cycle/tt_iload_1e-05/run.log \
	  20=$(RUN)/cycle/tt_iload_2e-05/run.log --title "supply current in regulation at tt" \
	  --source "the whole run of $(SOURCE)" --png doc/img/supply_tt.png
	$(PLOT) openloop $(foreach v,3.5 4.0 4.5 5.0 5.5 6.0,$(v)=$(SWEEP)/tt_vout_held_$(v)/run.log) \
	  --model-log $(RUN)/model/tt/command.log \
	  --title "open-loop output at tt" --source "an iopen sweep and the model bench of $(SOURCE)" \
	  --png doc/img/openloop_tt.png

# sequencer for ngspice's d_cosim
SEQ_LIB := $(BUILD)/seq/fujel_seq_cosim.so

seq: $(SEQ_LIB)

$(SEQ_LIB): rtl/fujel_seq.sv rtl/fujel_seq_cosim.v
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- ../../rtl/fujel_seq.sv ../../rtl/fujel_seq_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; exit 1; }

# Python packages that tools/ imports, and a check that the simulators and Magic are there
SETUP := $(BUILD)/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem verilator magic iverilog vvp yosys openroad sta signoff; do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

# main job: one cycle run at the typical corner
cycle: setup netlists seq
	signoff sim signoff/fujel.toml cycle --corner tt

# the negative-output variant's cycle at the typical corner
neg: setup netlists seq
	signoff sim signoff/fujel_neg.toml ncycle --corner tt --at iload=10e-6 --samples 0

# each block's shortest bench and the macro's open-loop current at the crossings of the ranges, a
# recorded sweep outside CI (sweeps/crossings.toml)
CROSSING_BENCHES := clkphase comp divdis pump iopen

crossings: setup netlists layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(shell nproc) --out $(BUILD)/crossings

# measurement tests, then the whole sign-off of each configuration in signoff/; only SIGNOFF PASS is
# signed off. fujel_margin's two runs go beside fujel_neg, whose log follows; its own is printed after.
test: setup netlists seq layout wells
	python3 -m pytest -q tests
	@status=0; signoff run signoff/fujel_pump.toml || status=$$?; \
	  signoff run signoff/fujel.toml || status=$$?; \
	  mkdir -p $(BUILD); signoff run signoff/fujel_margin.toml -j 2 > $(BUILD)/fujel_margin.log 2>&1 & margin=$$!; \
	  signoff run signoff/fujel_neg.toml || status=$$?; \
	  wait $$margin || status=$$?; cat $(BUILD)/fujel_margin.log; \
	  echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
