# VEERA loop logic on the stock ihp-sg13g2 flow

export DESIGN_NAME     = veera_logic
export DESIGN_NICKNAME = veera_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(VEERA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VEERA_ROOT)/flow/veera_logic.sdc

# time both Liberty corners in every repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Put the tracks on the cells' own grid (0.48 um across, 0.42 um up), which
# the platform's own track file misses.
export MAKE_TRACKS   = $(VEERA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VEERA_ROOT)/flow/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# margins for the repairs
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Repair timing after clock tree synthesis only. After global routing the
# repair loops for minutes on the DTC code product without moving it.
export SKIP_INCREMENTAL_REPAIR = 1

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner apart, after the final report
export POST_FINAL_REPORT_TCL = $(VEERA_ROOT)/flow/final_report.tcl
