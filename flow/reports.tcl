# ============================================================================
# reports.tcl                slack and routing figures from flow reports
# ============================================================================
# Every proc raises an error rather than return a figure that it could not
# read, so a missing or garbled report never passes as a zero.

package require Tcl 8.6

proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc slack_value {text kind} {
    set values [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
    set count [expr {[llength $values] / 2}]
    if {$count != 1} {
        error "expected one 'worst slack $kind' line, found $count"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "unreadable slack '$value' on the 'worst slack $kind' line"
    }
    return $value
}

# ----------------------------------------------------------------------------
# One corner's timing report
# ----------------------------------------------------------------------------
# Expects the check_setup output between its two marker lines, then the
# "worst slack max" and "worst slack min" lines of report_worst_slack.
# Returns a dict with setup and hold in ns.

proc corner_slacks {text} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set failure [lsearch -inline -glob $lines "Error*"]
    if {$failure ne ""} {
        error "timing run failed: $failure"
    }

    set begin [lsearch -all -exact $lines "check_setup begin"]
    set end   [lsearch -all -exact $lines "check_setup end"]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "no check_setup section"
    }
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
        if {$line ne ""} {
            error "check_setup is not clean: $line"
        }
    }

    dict create setup [slack_value $text max] hold [slack_value $text min]
}

# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------
# Takes a dict of corner name and report text. Returns setup, hold and the
# corner that set each.

proc worst_slacks {reports} {
    if {[dict size $reports] == 0} {
        error "no corner reports"
    }
    set worst [dict create]
    dict for {corner text} $reports {
        if {[catch {corner_slacks $text} slacks]} {
            error "$corner corner: $slacks"
        }
        foreach check {setup hold} {
            set value [dict get $slacks $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
                dict set worst ${check}_corner $corner
            }
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Detailed routing violations
# ----------------------------------------------------------------------------
# The count is the last "Number of violations" of the detailed router's log
# before its last "Complete detail routing". The router's DRC report must
# list exactly as many violations.

proc route_violations {log drc} {
    set complete [regexp -all -inline -indices -line \
                      {^\[INFO DRT-0198\] Complete detail routing\.\s*$} $log]
    if {[llength $complete] == 0} {
        error "detailed routing did not complete"
    }
    set end [lindex $complete end 1]

    if {[string match "*Number of violations*" [string range $log $end end]]} {
        error "a routing pass after the last completed one did not finish"
    }

    set count ""
    foreach line [split [string range $log 0 $end] \n] {
        if {![string match "*Number of violations*" $line]} {
            continue
        }
        if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> value]} {
            error "unreadable line '[string trim $line]'"
        }
        set count [scan $value %d]
    }
    if {$count eq ""} {
        error "no violation count in the detailed routing log"
    }

    set listed [llength [regexp -all -inline -line {^violation type: } $drc]]
    if {$listed != $count} {
        error "the DRC report lists $listed violations, the log $count"
    }
    return $count
}
