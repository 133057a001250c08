# ============================================================================
# datasheet_cases.tcl        known-answer cases of the datasheet tables
# ============================================================================

package require Tcl 8.6

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root doc datasheet_tables.tcl]
set cases  [file join $root tests cases]

proc run {args} {
    global script
    set failed [catch {exec tclsh $script {*}$args 2>@1} text]
    list [expr {!$failed}] $text
}

# Rows of one parameter: view, least, typical, greatest
proc row_of {text parameter} {
    set lines [split $text \n]
    set index [lsearch -exact $lines "   * - $parameter"]
    if {$index < 0} {
        return ""
    }
    lmap line [lrange $lines $index+1 $index+4] {string trim [string range $line 7 end]}
}

# ----------------------------------------------------------------------------
# Least at ss_hot and greatest at ff_cold for the gain, the other way for nf
# ----------------------------------------------------------------------------

lassign [run "case run" extracted=[file join $cases datasheet_values.csv]] ran text
set gain [row_of $text "Voltage gain at 2.44 GHz, calibrated code"]
set nf   [row_of $text "Noise figure at 2.44 GHz"]
set expected {extracted 16.25 17.50 19.75}
puts "[expr {$ran && $gain eq $expected ? {PASS} : {FAIL}}] datasheet_gain expected '$expected', got '$gain'"
set expected {extracted 2.50 3.50 4.75}
puts "[expr {$ran && $nf eq $expected ? {PASS} : {FAIL}}] datasheet_nf expected '$expected', got '$nf'"
set first [lindex [split $text \n] 0]
set ok [expr {$ran && [string match "*from case run*" $first]}]
puts "[expr {$ok ? {PASS} : {FAIL}}] datasheet_run_named first line '$first'"

# ----------------------------------------------------------------------------
# Modes table: greatest step at ss_hot, greatest current at ss_hot too, and
# the least of each at a different corner
# ----------------------------------------------------------------------------

lassign [run -table modes "case run" extracted=[file join $cases datasheet_modes.csv]] ran text
set step  [row_of $text "Low gain: gain step"]
set off   [row_of $text "Power-down: current, done low"]
set power [row_of $text "Low gain: supply power, calibration idle"]
set expected {extracted 12.50 13.00 13.25}
puts "[expr {$ran && $step eq $expected ? {PASS} : {FAIL}}] datasheet_modes_step expected '$expected', got '$step'"
set expected {extracted 0.03 0.05 0.20}
puts "[expr {$ran && $off eq $expected ? {PASS} : {FAIL}}] datasheet_modes_pd expected '$expected', got '$off'"
set expected {extracted - 2.61 -}
puts "[expr {$ran && $power eq $expected ? {PASS} : {FAIL}}] datasheet_modes_tt_only expected '$expected', got '$power'"
set main [row_of $text "Voltage gain at 2.44 GHz, calibrated code"]
puts "[expr {$ran && $main eq {} ? {PASS} : {FAIL}}] datasheet_modes_apart main-table row in the modes table: '$main'"

lassign [run -table nokit "case run" extracted=[file join $cases datasheet_modes.csv]] ran text
set ok [expr {!$ran && [string match "error: no table*" $text]}]
puts "[expr {$ok ? {PASS} : {FAIL}}] datasheet_unknown_table expected exit 2 with an error line, got [expr {$ran ? {exit 0} : {an error}}]"

# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

foreach {name input} {
    datasheet_garbled datasheet_garbled.csv
    datasheet_missing no_such_values.csv
} {
    lassign [run "case run" extracted=[file join $cases $input]] ran text
    set ok [expr {!$ran && [string match "error: *" $text]}]
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name expected exit 2 with an error line, got [expr {$ran ? {exit 0} : {an error}}]"
}
