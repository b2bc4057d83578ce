# ----------------------------------------------------------------------------
# timing.tcl : slack, area and cell count of the routed logic
# ----------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(INDAR_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(INDAR_TIMING_REPORT) w]

# ----------------------------------------------------------------------------
# Worst path at each corner
# ----------------------------------------------------------------------------
proc worst_path {args} {
    set worst {}
    foreach path [find_timing_paths {*}$args -sort_by_slack] {
        if {$worst eq {} || [get_property $path slack] < [get_property $worst slack]} {
            set worst $path
        }
    }
    return $worst
}

proc path_line {path} {
    set from [get_full_name [get_property $path startpoint]]
    set to   [get_full_name [get_property $path endpoint]]
    return [format "%.4f %s -> %s" [get_property $path slack] $from $to]
}

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [worst_path -path_delay $delay -corner $corner]
        if {$path ne {}} {
            puts $report "worst $corner $check [path_line $path]"
        }
    }
}

# ----------------------------------------------------------------------------
# Demultiplexer bus, bit by bit
# ----------------------------------------------------------------------------
foreach port [get_ports {data_in[*]}] {
    foreach corner $::env(CORNERS) {
        foreach {check delay} {setup max hold min} {
            set path [worst_path -from $port -path_delay $delay -corner $corner]
            if {$path ne {}} {
                puts $report "bus $corner $check [path_line $path]"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells  0
set area   0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

set die [$block getDieArea]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
puts $report [format "die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]

# Constraints as the timer holds them, derates included
write_sdc -no_timestamp $::env(INDAR_TIMING_SDC)

puts $report "end"
close $report
