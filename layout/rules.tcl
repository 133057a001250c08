# ============================================================================
# rules.tcl                  own rule script over both drawn cells
# ============================================================================
# tclsh layout/rules.tcl [FILE.gds CELL ...]
#
# Without arguments the two drawn cells of build/layout are checked. The
# figures are the sums over all cells given.

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set checker [file join $root layout rules.drc]
source [file join $root scripts process_cpu.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] == 0} {
    set cells [list \
        [file join $root build layout dulna_input.gds] dulna_input \
        [file join $root build layout dulna_bank.gds]  dulna_bank]
} elseif {[llength $argv] % 2 == 0} {
    set cells $argv
} else {
    fail "arguments come in pairs: FILE.gds CELL"
}

# ----------------------------------------------------------------------------
# One checker run per cell
# ----------------------------------------------------------------------------

set figures {lu_b_violations wide_space_violations}
set totals  [dict create lu_b_violations 0 wide_space_violations 0]

foreach {gds cell} $cells {
    if {![file isfile $gds]} {
        fail "$cell: no layout at $gds"
    }
    if {[catch {exec klayout -b -r $checker -rd gds=$gds -rd top=$cell 2>@ stderr} text]} {
        fail "$cell: rule script failed: $text"
    }

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            if {$name ni $figures || [dict exists $found $name]} {
                fail "$cell: unexpected figure line '$line'"
            }
            dict set found $name $value
        } elseif {[string trim $line] ne ""} {
            puts "$cell: $line"
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            fail "$cell: rule script printed no $name"
        }
        dict incr totals $name [dict get $found $name]
    }
    puts "$cell: [dict get $found lu_b_violations] LU.b parts,\
          [dict get $found wide_space_violations] wide-line gaps"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach name $figures {
    puts "$name = [dict get $totals $name]"
}

# The bench form reports its CPU time
if {[llength $argv] == 0} {
    print_process_cpu
}
