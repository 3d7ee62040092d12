PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fujel_seq
export DESIGN_NICKNAME = fujel_seq
export PLATFORM = sky130hd
export NUM_CORES = 1

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fujel_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/fujel_seq.sdc

# repair against both corners that the script times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Every cell leaks in power-down, where the sequencer has 0.5 uA at ff_100C_1v95,
# so the flow adds no cell that the 40 ns period does not need. The ports get no
# buffers of their own, because kit buffers drive and receive them in the macro.
# The counters are mapped without the kit's half adders, which leak more than the
# gates that replace them, and the clock tree has small buffers and no dummy loads.
export DONT_BUFFER_PORTS = 1
export ADDER_MAP_FILE :=
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2

# The core is larger than the cells need, so that the met4 and met5 straps
# (27 um pitch) cross it at least twice.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
