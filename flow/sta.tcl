# ======================================================================
# sta.tcl  Routed timing of dll_ctrl at one corner
# ======================================================================

# One corner is loaded a session, so that no latency of one corner is
# timed against another's.

foreach name {FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_CORNER FLOW_REPORTS} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set corner  $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design dll_ctrl
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Annotation
# The clock tree's dummy loads drive no net, so only outputs without a
# net may stay unannotated.
report_parasitic_annotation -report_unannotated > $reports/annotation_$corner.rpt
set open 0
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  if {[$pin net] eq "NULL"} {
    incr open
  }
}
set stream [open $reports/annotation_$corner.rpt a]
puts $stream "Found $open outputs without a net."
close $stream

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

set options {-format full_clock_expanded -fields {slew cap fanout} -digits 3 \
             -group_path_count 3 -endpoint_path_count 1}

report_checks -path_delay max {*}$options > $reports/setup_$corner.rpt
report_checks -path_delay min {*}$options > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
                                          > $reports/electrical_$corner.rpt
check_setup -verbose                      > $reports/check_setup_$corner.rpt

# Cells and area
set area 0.0
set count 0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
  incr count
}
set stream [open $reports/cells_$corner.rpt w]
puts $stream "cells $count"
puts $stream [format "area_um2 %.1f" $area]
close $stream
