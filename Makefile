PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := fujel_clkgen fujel_pump fujel_div fujel_comp fujel_dis
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all netlists seq clean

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

# sequencer for ngspice's d_cosim
SEQ_LIB := $(BUILD)/seq/fujel_seq_cosim.so

seq: $(SEQ_LIB)

$(SEQ_LIB): rtl/fujel_seq.sv rtl/fujel_seq_cosim.v
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- ../../rtl/fujel_seq.sv ../../rtl/fujel_seq_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; exit 1; }
