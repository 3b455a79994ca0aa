# lufsd_demod on ihp-sg13g2 at 100 MHz: the ORFS configuration (OpenROAD-flow-scripts,
# $FLOW_HOME). Run by benches/flow_bench.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> ...
# Settings from `signoff help closing` ("Every kit", "ihp-sg13g2"), each with its reason.

export DESIGN_NAME     = lufsd_demod
export DESIGN_NICKNAME = lufsd_demod
export PLATFORM        = ihp-sg13g2

LUFSD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LUFSD_FLOW)/../rtl/lufsd_demod.sv
export SDC_FILE      = $(LUFSD_FLOW)/constraint.sdc
# SystemVerilog (typedef enum, int unsigned parameters): Yosys's built-in slang reader.
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner: give it both Liberty corners of the kit (slow
# 1.08 V 125 C, fast 1.32 V -40 C), so that setup is repaired at slow and hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 50 ps of margin: the flow's last slack came within 25 ps of sign-off's.
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf cluster,
# and a buffer every 100 um from the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to
# Metal5, and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(LUFSD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LUFSD_FLOW)/fastroute.tcl

# Fill without decap cells (placed before detailed routing, fill cells are clean).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# 105 flip-flops (two 26-bit counts, a 16-bit period count and its latched length, a 12-bit
# time-out, the synchroniser, state and flags), about 800 cells after synthesis: a small core
# at 40 % utilisation; the platform's core margin holds its power rings.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Two cores: CI runs the other benches beside this one.
export NUM_CORES ?= 2
