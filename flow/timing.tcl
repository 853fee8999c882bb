# Timing of the routed block at one corner

# load one corner and the extracted layout
read_liberty $::env(TAUWAKE_LIB)
read_db $::env(TAUWAKE_ODB)
read_spef $::env(TAUWAKE_SPEF)

# read the constraints with the tree in place
set ::clock_tree_built 1
source $::env(TAUWAKE_SDC)

# worst slack over every path group, checks on asynchronous pins included
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(TAUWAKE_CORNER) ne "typical"} {
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    exit
}

# count the cells and their area, fill left out
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cells $cells"
puts "area_um2 [format %.1f $area]"

# The feedback clock is constrained at 400 MHz for margin. Power takes it at its locked rate.
create_clock -name fb -period 3.2 [get_ports fb]
set_power_activity -input -activity 0.1 -duty 0.5 -clock ctrl_clk
report_power -digits 4
