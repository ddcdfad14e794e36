# Talrin counter logic

export DESIGN_NAME = talrin_freqcount
export DESIGN_NICKNAME = talrin
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources, read by the slang frontend built into Yosys
export VERILOG_FILES = $(RTL_DIR)/talrin_div2.sv $(RTL_DIR)/talrin_counter.sv $(RTL_DIR)/talrin_freqcount.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair both corners, not only the typical one, and map synthesis to the slow views of the same kit release.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# The TopMetal rings and straps fit only a die of 200 um with the core 25 um inside it.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 25 25 175 175

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
