# ============================================================================
# flow_cases.tcl             known-answer tests of the flow report parsing
# ============================================================================

package require Tcl 8.6

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root flow reports.tcl]

set failed 0

proc outcome {ok name detail} {
    global failed
    if {!$ok} {
        incr failed
    }
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name $detail"
}

proc case_text {name} {
    global cases
    read_report [file join $cases $name]
}

# ----------------------------------------------------------------------------
# Worst slack over two corners
# ----------------------------------------------------------------------------
# Set a: setup worst at slow, hold worst at fast. Set b: the other way
# round, with a negative setup slack. Each set is read in both corner orders.

foreach {name slow fast expected} {
    flow_slack_a flow_sta_slow_a.txt flow_sta_fast_a.txt {setup 0.6478 setup_corner slow hold 0.1285 hold_corner fast}
    flow_slack_b flow_sta_slow_b.txt flow_sta_fast_b.txt {setup -0.2150 setup_corner fast hold 0.0420 hold_corner slow}
} {
    foreach order {{slow fast} {fast slow}} {
        set reports [dict create]
        foreach corner $order {
            dict set reports $corner [case_text [set $corner]]
        }
        set case "${name}_[join $order _]"
        if {[catch {worst_slacks $reports} got]} {
            outcome 0 $case "expected '$expected', got error: $got"
            continue
        }
        set ok 1
        dict for {key value} $expected {
            if {![dict exists $got $key]} {
                set ok 0
            } elseif {[string match *_corner $key]} {
                set ok [expr {$ok && [dict get $got $key] eq $value}]
            } else {
                set ok [expr {$ok && abs([dict get $got $key] - $value) < 1e-9}]
            }
        }
        outcome $ok $case "expected '$expected', got '$got'"
    }
}

# ----------------------------------------------------------------------------
# Timing reports that must fail
# ----------------------------------------------------------------------------

foreach {name file} {
    flow_sta_garbled   flow_sta_garbled.txt
    flow_sta_inf       flow_sta_inf.txt
    flow_sta_no_hold   flow_sta_no_hold.txt
    flow_sta_unclean   flow_sta_unclean.txt
    flow_sta_error     flow_sta_error.txt
    flow_sta_missing   flow_sta_missing.txt
} {
    set failed_read [catch {
        worst_slacks [dict create slow [case_text $file] fast [case_text flow_sta_fast_a.txt]]
    } got]
    outcome $failed_read $name "expected an error, got [expr {$failed_read ? "'$got'" : "'$got' without one"}]"
}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The last count is 2 after 109, 7 and 5, and 0 after 37 and 4.

foreach {name log drc expected} {
    flow_route_two   flow_route_two.txt   flow_route_two_drc.txt   2
    flow_route_clean flow_route_clean.txt flow_route_clean_drc.txt 0
} {
    if {[catch {route_violations [case_text $log] [case_text $drc]} got]} {
        outcome 0 $name "expected $expected, got error: $got"
    } else {
        outcome [expr {$got eq $expected}] $name "expected $expected, got $got"
    }
}

foreach {name log drc} {
    flow_route_truncated flow_route_truncated.txt flow_route_clean_drc.txt
    flow_route_garbled   flow_route_garbled.txt   flow_route_clean_drc.txt
    flow_route_mismatch  flow_route_clean.txt     flow_route_two_drc.txt
    flow_route_missing   flow_route_missing.txt   flow_route_clean_drc.txt
} {
    set failed_read [catch {route_violations [case_text $log] [case_text $drc]} got]
    outcome $failed_read $name "expected an error, got [expr {$failed_read ? "'$got'" : "'$got' without one"}]"
}

exit [expr {$failed > 0}]
