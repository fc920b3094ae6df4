# ORFS configuration of lufhr8_seq on the kit's stock ihp-sg13g2 platform (read by flow/run_flow.sh).
# FLOW_DIR is this folder (absolute, set by run_flow.sh).
export DESIGN_NAME     = lufhr8_seq
export DESIGN_NICKNAME = lufhr8_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DIR)/../rtl/lufhr8_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# Both corners repaired, not only the platform's typical one: slow 1.08 V 125 C, fast 1.32 V -40 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ~95 cells, 1,580 um2 after synthesis: a 70 um square core (about a third full), inside the 17.5 um margin
# that the platform's TopMetal ring needs; the platform's TopMetal straps need more than 53.6 um of core width.
export DIE_AREA        = 0 0 105.60 105.42
export CORE_AREA       = 17.76 17.64 87.84 87.78
export PLACE_DENSITY   = 0.50

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, a root buffer distance.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5), global routing adjustment 0.3.
export MAKE_TRACKS     = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL   = $(FLOW_DIR)/fastroute.tcl

# Fillers only (no decap cells), placed before detailed routing.
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
