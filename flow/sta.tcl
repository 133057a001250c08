# ============================================================================
# sta.tcl                    one corner's timing of the routed dulna_cal
# ============================================================================
# flow/run.tcl sets STA_LIBERTY, STA_RESULTS, STA_SDC and STA_DERATE.

read_liberty $::env(STA_LIBERTY)
read_verilog [file join $::env(STA_RESULTS) 6_final.v]
link_design dulna_cal
read_spef [file join $::env(STA_RESULTS) 6_final.spef]
read_sdc $::env(STA_SDC)

# Derate of the figures, whatever the SDC holds
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1.0 - $::env(STA_DERATE)}]
set_timing_derate -late  [expr {1.0 + $::env(STA_DERATE)}]

# Constraint check, read by flow/reports.tcl
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Paths and limits
report_parasitic_annotation
report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Cells and their area
set area 0.0
foreach cell [get_cells *] {
    set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}
puts "cells [llength [get_cells *]] area_um2 $area"

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
