# ----------------------------------------------------------------------------
# antenna.tcl : antenna repair after detailed routing
# ----------------------------------------------------------------------------
# The first route reuses the pin access that the global routing step stored,
# which holds no diodes. A route after a repair without its own pin access
# stops with DRT-0218 on the diodes' nets, so every later route computes it.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set arguments [concat [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log] $arguments]

set repairs 1
if {[repair_antennas]} {
    detailed_route {*}$arguments
}
while {[check_antennas] && $repairs < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    detailed_route {*}$arguments
    incr repairs
}
