# ============================================================================
# merge_fingers.tcl          equal fingers of an extracted cell as one instance
# ============================================================================
# tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Magic extracts every finger as its own transistor, which made one
# calibration run about twice as slow. With capacitance-only extraction the
# fingers of one device share their nets, and fingers with equal sizes are
# written back as one instance of the kit's device with m set to their
# count. The kit scales each instance's mismatch with m, so the
# statistics stay those of the separate fingers. Drain and source of a
# finger are swapped where needed to match the others, since the device is
# symmetric. Every other line passes through unchanged.

package require Tcl 8.6

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# A SPICE number with an optional scale suffix
proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        fail "unreadable number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value * [dict get $scales [string tolower $suffix]]}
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
set sums    [dict create]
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
    # finger give one key. Junction areas and perimeters are summed per side
    # and written back as the mean of the group, which keeps the totals of
    # each net exact, so edge fingers join the inner ones.
    set drain_side [list $drain [number [dict get $values ad]] [number [dict get $values pd]]]
    set source_side [list $src [number [dict get $values as]] [number [dict get $values ps]]]
    if {[string compare $drain $src] > 0} {
        lassign [list $source_side $drain_side] drain_side source_side
    }
    set extra [dict remove $values w l ad as pd ps]
    set key [list $model $gate $bulk [lindex $drain_side 0] [lindex $source_side 0] \
                 [dict get $values w] [dict get $values l] $extra]
    if {![dict exists $counts $key]} {
        dict set counts $key 0
        dict set sums $key {0.0 0.0 0.0 0.0}
        lappend body [list device $key]
    }
    dict incr counts $key
    set total {}
    foreach sum [dict get $sums $key] value [list {*}[lrange $drain_side 1 2] {*}[lrange $source_side 1 2]] {
        lappend total [expr {$sum + $value}]
    }
    dict set sums $key $total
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
    lassign $item model gate bulk drain src width length extra
    set count [dict get $counts $item]
    lassign [lmap sum [dict get $sums $item] {expr {$sum / $count}}] area_d perimeter_d area_s perimeter_s
    set text "Xmerged$index $drain $gate $src $bulk $model w=$width l=$length"
    append text " ad=[format %.6gp [expr {$area_d*1e12}]] as=[format %.6gp [expr {$area_s*1e12}]]"
    append text " pd=[format %.6gu [expr {$perimeter_d*1e6}]] ps=[format %.6gu [expr {$perimeter_s*1e6}]]"
    append text " m=$count"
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
