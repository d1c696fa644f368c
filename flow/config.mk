export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The kit's own views, newer than the platform's copies.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# The stock repair after the tree is replaced by post_cts.tcl, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(DESIGN_DIR)/post_cts.tcl
export KOLSAR_SDC        = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells are left out, since they are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
