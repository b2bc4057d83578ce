# ----------------------------------------------------------------------------
# config.mk : ORFS configuration of rx_logic on ihp-sg13g2
# ----------------------------------------------------------------------------
INDAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = rx_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(INDAR_FLOW)/../logic/rtl/*.sv))
export SDC_FILE           = $(INDAR_FLOW)/rx_logic.sdc
export INDAR_SDC          = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Placement removes ABC's buffers either way, so its area script is used.
export ABC_AREA = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs only the corner it is given, so both extremes are loaded.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A denser core shortens the detailed router's wire. The buffers of placement,
# clock tree and repair take the routed block to about 74 %.
export CORE_UTILIZATION = 65
export PLACE_DENSITY    = 0.75
export MAKE_TRACKS      = $(INDAR_FLOW)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 applies to the tree as well, at the leaves and the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# The SDC is read again once the tree is built, so the register port and the
# outputs count from the clock at the registers; the repair runs after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(INDAR_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(INDAR_FLOW)/fastroute.tcl

# The global routing step stores its pin access in the database, so the
# detailed router reuses it. The other arguments are the stock ones. A route
# after an antenna repair computes pin access again (flow/antenna.tcl).
export DETAILED_ROUTE_ARGS          = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(INDAR_FLOW)/antenna.tcl

# Plain fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# The bench reads its own timing run, so the stage metrics and the drop
# analysis of the final report are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
