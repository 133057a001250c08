# ============================================================================
# merge_fingers.tcl          equal fingers of an extracted cell as one instance
# ============================================================================
# tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Magic extracts every finger as its own transistor, which made one
# calibration run about twice as slow. With capacitance-only extraction the
# fingers of one device share their nets, and fingers with equal sizes and
# junctions are written back as one instance of the kit's device with m set
# to their count. The kit scales each instance's mismatch with m, so the
# statistics stay those of the separate fingers. Drain and source of a
# finger are swapped where needed to match the others, since the device is
# symmetric. Every other line passes through unchanged.

package require Tcl 8.6

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"
}
lassign $argv source target
if {![file isfile $source]} {
    fail "no netlist at $source"
}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

set handle [open $source]
set lines [split [read $handle] \n]
close $handle

set body    {}
set counts  [dict create]
set subckts 0
set closing 0
set fingers 0

foreach line $lines {
    set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
    if {[string index $first 0] eq "+"} {
        fail "continuation lines are not read: '$line'"
    }
    if {$first eq ".subckt"} {
        incr subckts
    } elseif {$first eq ".ends"} {
        incr closing
    }
    if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> drain gate src bulk model params]} {
        lappend body [list line $line]
        continue
    }

    set values [dict create]
    foreach pair [regexp -all -inline {\S+} $params] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
            fail "unreadable parameter '$pair' in '$line'"
        }
        dict set values [string tolower $name] $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $values $name]} {
            fail "no $name in '$line'"
        }
    }
    if {[dict exists $values m] || [dict exists $values ng]} {
        fail "a finger with m or ng is not merged: '$line'"
    }

    # Drain first where its net sorts first, so that both orientations of a
    # finger give one key
    set drain_side [list $drain [dict get $values ad] [dict get $values pd]]
    set source_side [list $src [dict get $values as] [dict get $values ps]]
    if {[string compare $drain $src] > 0} {
        lassign [list $source_side $drain_side] drain_side source_side
    }
    set extra [dict remove $values w l ad as pd ps]
    set key [list $model $gate $bulk $drain_side $source_side \
                 [dict get $values w] [dict get $values l] $extra]
    if {![dict exists $counts $key]} {
        dict set counts $key 0
        lappend body [list device $key]
    }
    dict incr counts $key
    incr fingers
}

if {$subckts != 1 || $closing != 1} {
    fail "$source holds $subckts .subckt and $closing .ends lines, not one of each"
}
if {$fingers == 0} {
    fail "$source holds no sg13_lv transistor"
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

set out {}
set index 0
foreach entry $body {
    lassign $entry kind item
    if {$kind eq "line"} {
        lappend out $item
        continue
    }
    lassign $item model gate bulk drain_side source_side width length extra
    lassign $drain_side drain area_d perimeter_d
    lassign $source_side src area_s perimeter_s
    set text "Xmerged$index $drain $gate $src $bulk $model w=$width l=$length"
    append text " ad=$area_d as=$area_s pd=$perimeter_d ps=$perimeter_s"
    append text " m=[dict get $counts $item]"
    dict for {name value} $extra {
        append text " $name=$value"
    }
    lappend out $text
    incr index
}

set handle [open $target w]
puts $handle "* Written by layout/merge_fingers.tcl from $source"
puts -nonewline $handle [join $out \n]
close $handle
puts "merge_fingers: $fingers fingers as $index instances in $target"
