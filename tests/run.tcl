# ============================================================================
# run.tcl                    logic benches and bench measure tests
# ============================================================================

package require Tcl 8.6

set root       [file normalize [file join [file dirname [info script]] ..]]
set build_root [file join $root build tests]
cd $root
file mkdir $build_root

set passed 0
set failed 0
set missed 0

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

set known [dict create]
set handle [open [file join $root tests known_misses.txt]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set known [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
}
close $handle

proc outcome {ok name detail} {
    global passed failed missed known
    if {$ok} {
        incr passed
        puts "PASS $name $detail"
    } elseif {[dict exists $known $name]} {
        incr missed
        puts "MISS $name $detail"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
    flush stdout
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command with its output in a log; returns {ok text}
proc logged {log args} {
    set failed [catch {exec {*}$args >& $log} message]
    list [expr {!$failed}] [read_text $log] $message
}

# ----------------------------------------------------------------------------
# Calibration library
# ----------------------------------------------------------------------------

set cosim_lib [file join $root build cosim dulna_cal_cosim.so]
lassign [logged [file join $build_root cosim.log] env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
             make --no-print-directory cosim] ok text
if {$ok && [file exists $cosim_lib]} {
    outcome 1 cosim "build/cosim/dulna_cal_cosim.so ready"
} else {
    outcome 0 cosim "make cosim failed or left no build/cosim/dulna_cal_cosim.so; see build/tests/cosim.log"
}

# ----------------------------------------------------------------------------
# Logic testbench, Icarus and Verilator
# ----------------------------------------------------------------------------

set bench   [file join $root tests rtl dulna_cal_tb.sv]
set sources [list [file join $root rtl dulna_cal.sv]]

proc judge_rtl {name text extra} {
    set counts [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $text]
    if {[llength $counts] == 0} {
        outcome 0 $name "no 'N passed, N failed' line$extra"
        return
    }
    lassign [lrange $counts end-2 end] line good bad
    set problems {}
    if {$bad != 0 || $good == 0} {
        lappend problems $line
    }
    if {[regexp -line {^unknown_outputs = (\d+)$} $text -> unknown] && $unknown != 0} {
        lappend problems "unknown_outputs = $unknown"
    }
    if {[llength $problems] == 0} {
        outcome 1 $name $line
    } else {
        outcome 0 $name "[join $problems {; }]$extra"
    }
}

set icarus_dir [file join $build_root icarus]
file mkdir $icarus_dir
set image [file join $icarus_dir dulna_cal_tb.vvp]
lassign [logged [file join $icarus_dir build.log] iverilog -g2012 -o $image $bench {*}$sources] ok
if {$ok} {
    lassign [logged [file join $icarus_dir run.log] vvp -n $image] ok text
    judge_rtl rtl_icarus $text "; see build/tests/icarus/run.log"
} else {
    outcome 0 rtl_icarus "iverilog failed; see build/tests/icarus/build.log"
}

set verilator_dir [file join $build_root verilator]
file mkdir $verilator_dir
set build_log [file join $build_root verilator_build.log]
lassign [logged $build_log verilator --binary --timing -j 2 --top-module dulna_cal_tb \
             -Mdir $verilator_dir $bench {*}$sources] ok
if {$ok} {
    lassign [logged [file join $build_root verilator_run.log] \
                 [file join $verilator_dir Vdulna_cal_tb]] ok text
    judge_rtl rtl_verilator $text "; see build/tests/verilator_run.log"
} else {
    outcome 0 rtl_verilator "verilator failed; see build/tests/verilator_build.log"
}

# ----------------------------------------------------------------------------
# Bench measures
# ----------------------------------------------------------------------------

set measure [file join $root tests measure.tcl]
if {[catch {exec tclsh $measure -list} names]} {
    outcome 0 measure "measure.tcl -list failed: [lindex [split $names \n] 0]"
    set names {}
}
set pending [dict create]
foreach name [split $names \n] {
    dict set pending $name 1
}

set channel [open |[list tclsh $measure -jobs 3 2>@1] r]
while {[gets $channel line] >= 0} {
    if {[regexp {^(PASS|FAIL) (\S+) ?(.*)$} $line -> verdict name detail]
        && [dict exists $pending $name]} {
        dict unset pending $name
        outcome [expr {$verdict eq "PASS"}] $name $detail
    } else {
        puts $line
    }
}
catch {close $channel}
foreach name [dict keys $pending] {
    outcome 0 $name "no result from measure.tcl"
}

foreach name [dict keys $known] {
    if {$name ni [split $names \n]} {
        puts stderr "warning: known_misses.txt names $name, which is no case"
    }
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

puts "$passed passed, $failed failed"
if {$missed > 0} {
    puts "$missed missed"
}
exit [expr {$failed > 0}]
