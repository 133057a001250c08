# ============================================================================
# run.tcl                    ORFS flow and corner timing of dulna_cal
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set work    [file join $root build flow]
set started [clock milliseconds]
source [file join $root flow reports.tcl]
source [file join $root scripts process_cpu.tcl]

proc wall_time {} {
    global started
    puts "flow: wall time [expr {([clock milliseconds] - $started) / 1000}] s"
}

proc fail {message} {
    puts stderr "error: $message"
    wall_time
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set cores  2
set derate 0.05
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}
set flow_home $env(FLOW_HOME)
set lib_dir   [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set sdc       [file join $root flow constraint.sdc]

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------

foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no ORFS Makefile under FLOW_HOME ($flow_home)"
}
foreach {corner lib} $corners {
    if {![file isfile [file join $lib_dir $lib]]} {
        fail "no $corner Liberty [file join $lib_dir $lib]"
    }
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# A fresh WORK_HOME every run, so no result of an earlier run is timed. The
# calling make's job server is kept away from the flow's own make.

file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]

set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
                 make -C $flow_home \
                 DESIGN_CONFIG=[file join $root flow config.mk] \
                 WORK_HOME=$work NUM_CORES=$cores]
if {[catch {exec {*}$command >& $flow_log}]} {
    puts stderr [join [lrange [split [string trim [read_report $flow_log]] \n] end-9 end] \n]
    fail "the ORFS flow failed; see build/flow/flow.log"
}

set results [file join $work results ihp-sg13g2 dulna_cal base]
set logs    [file join $work logs ihp-sg13g2 dulna_cal base]
set reports [file join $work reports ihp-sg13g2 dulna_cal base]
foreach name {6_final.odb 6_final.v 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# ----------------------------------------------------------------------------
# Timing, one corner per session
# ----------------------------------------------------------------------------

set sta_dir [file join $work sta]
file mkdir $sta_dir
set timing [dict create]
set env(STA_RESULTS) $results
set env(STA_SDC)     $sdc
set env(STA_DERATE)  $derate

foreach {corner lib} $corners {
    set report [file join $sta_dir $corner.rpt]
    set env(STA_LIBERTY) [file join $lib_dir $lib]
    if {[catch {exec sta -no_init -exit [file join $root flow sta.tcl] >& $report}]} {
        fail "OpenSTA failed at the $corner corner; see build/flow/sta/$corner.rpt"
    }
    set text [read_report $report]
    if {[catch {corner_slacks $text} slacks]} {
        fail "$corner corner: $slacks; see build/flow/sta/$corner.rpt"
    }
    if {![regexp -line {^cells (\d+) area_um2 (\S+)$} $text -> cells area]
        || ![string is double -strict $area]} {
        fail "no cell count in build/flow/sta/$corner.rpt"
    }
    dict set timing $corner $text
    puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" \
              $corner [dict get $slacks setup] [dict get $slacks hold]]
}

if {[catch {worst_slacks $timing} worst]} {
    fail $worst
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

if {[catch {
    route_violations [read_report [file join $logs 5_2_route.log]] \
                     [read_report [file join $reports 5_route_drc.rpt]]
} violations]} {
    fail "detailed routing: $violations"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "dulna_cal: %d cells, %.0f um2 of cells" $cells $area]
puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
puts "route_violations = $violations"
print_process_cpu
wall_time
