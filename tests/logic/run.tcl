# ============================================================================
# run.tcl                    logic bench and reset test for signoff
# ============================================================================
# With -parse bench LOG or -parse reset LOG the script reads one saved log
# and prints its figure, which the parsing tests use.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts process_cpu.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------
# Each parser returns the figure or raises an error naming what is wrong.

proc only_line {text name} {
    set lines [regexp -all -inline -line "^${name}\\y.*\$" $text]
    if {[llength $lines] == 0} {
        error "no '$name = N' line"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] lines start with '$name'"
    }
    if {![regexp "^${name} = (\\d+)\$" [lindex $lines 0] -> value]} {
        error "unreadable line '[lindex $lines 0]'"
    }
    scan $value %d
}

proc bench_failures {text} {
    set failures [only_line $text failures]
    set checks   [only_line $text checks]
    set passed [llength [regexp -all -inline -line {^PASS  .*$} $text]]
    set failed [llength [regexp -all -inline -line {^FAIL  .*$} $text]]
    if {$checks == 0} {
        error "no checks ran"
    }
    if {$passed + $failed != $checks} {
        error "checks = $checks, but [expr {$passed + $failed}] check lines"
    }
    if {$failed != $failures} {
        error "failures = $failures, but $failed FAIL lines"
    }
    return $failures
}

# dulna_cal has 9 output bits: code[3:0], det_reset, track, strobe, done
# and gain_low. A scenario line that counts another number is from an
# older test and fails.
set reset_outputs 9

proc reset_unknowns {text} {
    global reset_outputs
    set unknown [only_line $text unknown_outputs]
    set samples [only_line $text samples]
    set counted 0
    set scenarios 0
    foreach {line count outputs} [regexp -all -inline -line {^[^:]+: (\d+) of (\d+) outputs unknown.*$} $text] {
        if {$outputs != $reset_outputs} {
            error "scenario line counts $outputs outputs, not $reset_outputs: '$line'"
        }
        incr scenarios
        incr counted $count
    }
    if {$scenarios == 0} {
        error "no scenario lines"
    }
    if {$samples == 0} {
        error "no samples taken"
    }
    if {$counted != $unknown} {
        error "unknown_outputs = $unknown, but the scenario lines add up to $counted"
    }
    return $unknown
}

proc parse_log {kind path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    switch -- $kind {
        bench   { list failures [bench_failures [read_text $path]] }
        reset   { list unknown_outputs [reset_unknowns [read_text $path]] }
        default { error "unknown log kind '$kind'" }
    }
}

if {[lindex $argv 0] eq "-parse"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tests/logic/run.tcl -parse bench|reset LOG"
        exit 2
    }
    if {[catch {parse_log [lindex $argv 1] [lindex $argv 2]} result]} {
        puts stderr "error: [lindex $argv 2]: $result"
        exit 1
    }
    puts "[lindex $result 0] = [lindex $result 1]"
    exit 0
}

# ----------------------------------------------------------------------------
# Inputs and tools
# ----------------------------------------------------------------------------

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out

set bench_source [file join $root tests logic dulna_logic_tb.sv]
set reset_source [file join $root tests logic dulna_reset_tb.sv]
set model_source [file join $root model dulna.sv]
set logic_source [file join $root rtl dulna_cal.sv]

set errors {}

foreach path [list $bench_source $reset_source $model_source $logic_source] {
    if {![file readable $path]} {
        lappend errors "missing [string range $path [string length $root/] end]"
    }
}
foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        lappend errors "$tool not found"
    }
}
if {[llength $errors] > 0} {
    foreach message $errors {
        puts stderr "error: $message"
    }
    exit 1
}

# Runs a command in the output folder with its output in a log
proc logged {what log args} {
    global out
    set here [pwd]
    cd $out
    set failed [catch {exec {*}$args >& [file join $out $log]} message]
    cd $here
    if {$failed} {
        error "$what failed ($message); see [file join $out $log]"
    }
}

# ----------------------------------------------------------------------------
# Verilator bench around the model
# ----------------------------------------------------------------------------

set figures {}

# Lint warnings do not stop the build. They are counted on stderr and
# listed in bench_build.log. Unrolled, the model's matrix loops give some
# 60 MB of C++ and a three-minute build, so loops are kept.
set verilator_dir [file join $out verilator]
file delete -force $verilator_dir
set built [expr {![catch {
    logged "Verilator build" bench_build.log env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        verilator --binary --timing -j 1 -Wno-fatal --unroll-count 1 --top-module dulna_logic_tb \
        -Mdir $verilator_dir +incdir+[file join $root model] \
        $bench_source $model_source $logic_source
} message]}]
if {$built} {
    set warnings [llength [regexp -all -inline -line {^%Warning-\S+} \
                               [read_text [file join $out bench_build.log]]]]
    if {$warnings > 0} {
        puts stderr "note: Verilator gave $warnings warnings; see [file join $out bench_build.log]"
    }
}
if {!$built} {
    lappend errors $message
} elseif {[catch {logged "logic bench" bench.log [file join $verilator_dir Vdulna_logic_tb]} message]} {
    lappend errors $message
} elseif {[catch {parse_log bench [file join $out bench.log]} result]} {
    lappend errors "bench.log: $result"
} else {
    lappend figures {*}$result
    foreach line [regexp -all -inline -line {^FAIL  .*$} [read_text [file join $out bench.log]]] {
        puts stderr $line
    }
}

# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------

set image [file join $out dulna_reset_tb.vvp]
file delete $image
if {[catch {logged "Icarus build" reset_build.log iverilog -g2012 -o $image $reset_source $logic_source} message]} {
    lappend errors $message
} elseif {[catch {logged "reset test" reset.log vvp -n $image} message]} {
    lappend errors $message
} elseif {[catch {parse_log reset [file join $out reset.log]} result]} {
    lappend errors "reset.log: $result"
} else {
    lappend figures {*}$result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach {name value} $figures {
    puts "$name = $value"
}
print_process_cpu
foreach message $errors {
    puts stderr "error: $message"
}
exit [expr {[llength $errors] > 0}]
