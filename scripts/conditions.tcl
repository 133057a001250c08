# ============================================================================
# conditions.tcl             checks make's corner, supply and temperature
# ============================================================================
# Prints the signoff options for one operating condition, or stops with the
# allowed values before any simulation starts.

set process_corners {tt tt ss ss_hot ff ff_cold}
set vdd_range       {1.08 1.32}
set temp_range      {-40 105}

proc fail {message} {
    puts stderr "error: $message"
    exit 2
}

proc number_in {name value range} {
    lassign $range low high
    if {![string is double -strict $value]} {
        fail "$name=$value is not a number; allowed: $low to $high"
    }
    if {$value < $low || $value > $high} {
        fail "$name=$value is outside the specification; allowed: $low to $high"
    }
}

lassign $argv process vdd temp
if {[llength $argv] != 3} {
    fail "usage: conditions.tcl CORNER VDD TEMP"
}

if {![dict exists $process_corners $process]} {
    fail "CORNER=$process is not a process corner of dulna; allowed: [join [dict keys $process_corners] {, }]"
}

set options [list --corner [dict get $process_corners $process]]
if {$vdd ne ""} {
    number_in VDD $vdd $vdd_range
    lappend options --at vdd=$vdd
}
if {$temp ne ""} {
    number_in TEMP $temp $temp_range
    lappend options --at temp=$temp
}
puts [join $options]
