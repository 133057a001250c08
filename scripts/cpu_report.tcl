# ============================================================================
# cpu_report.tcl             CPU time of a CI run by bench, fault and step
# ============================================================================
# usage: tclsh scripts/cpu_report.tcl STEPS SIGNOFF_ROOT
#
# STEPS has a line "NAME CPU_S WALL_S" for each step of the run. A step
# named signoff:CONFIG is a signoff run whose folder is SIGNOFF_ROOT/CONFIG,
# and it is split into its benches and faults. A deck's run counts the
# "Total analysis time" lines of its log, which every deck prints before
# each reset and at its end, and a command bench's run its "cpu_s" line.
# What a signoff run spent outside those runs (netlist parsing, kit
# loading, builds in the fault copies, signoff's own checks) is its rest.

set number_pattern {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
source [file join [file dirname [info script]] .. benches cpu_seconds.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc seconds_of {value where} {
    global number_pattern
    if {![regexp $number_pattern $value]} {
        fail "unreadable CPU time '$value' in $where"
    }
    expr {double($value)}
}

# ----------------------------------------------------------------------------
# One run's CPU from its folder
# ----------------------------------------------------------------------------

proc run_seconds {dir} {
    set deck_log    [file join $dir run.log]
    set command_log [file join $dir command.log]
    if {[file exists $deck_log]} {
        if {[catch {analysis_seconds $deck_log} seconds]} {
            fail $seconds
        }
        return $seconds
    }
    if {[file exists $command_log]} {
        set found ""
        foreach line [split [read_text $command_log] \n] {
            if {[regexp {^cpu_s\s*=\s*(\S*)\s*$} $line -> value]} {
                set found [seconds_of $value $command_log]
            }
        }
        if {$found eq ""} {
            fail "no cpu_s line in $command_log"
        }
        return $found
    }
    fail "no run.log or command.log in $dir"
}

# Every run of every bench under a spec folder, as a dict bench {seconds runs}
proc spec_seconds {spec_dir} {
    set benches [dict create]
    foreach bench_dir [lsort [glob -nocomplain -type d -directory $spec_dir *]] {
        set seconds 0.0
        set runs [lsort [glob -nocomplain -type d -directory $bench_dir *]]
        if {[llength $runs] == 0} {
            fail "no run folder in $bench_dir"
        }
        foreach run_dir $runs {
            set seconds [expr {$seconds + [run_seconds $run_dir]}]
        }
        dict set benches [file tail $bench_dir] [list $seconds [llength $runs]]
    }
    return $benches
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} {
    fail "usage: cpu_report.tcl STEPS SIGNOFF_ROOT"
}
lassign $argv steps_file signoff_root

set steps {}
foreach line [split [read_text $steps_file] \n] {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {[llength $line] != 3} {
        fail "step line '$line' in $steps_file is not 'NAME CPU_S WALL_S'"
    }
    lassign $line name cpu wall
    if {[dict exists $steps $name]} {
        fail "step $name appears twice in $steps_file"
    }
    dict set steps $name [list [seconds_of $cpu $steps_file] [seconds_of $wall $steps_file]]
}
if {[dict size $steps] == 0} {
    fail "no step in $steps_file"
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

set parts {}
set total_cpu  0.0
set total_wall 0.0
dict for {name times} $steps {
    lassign $times cpu wall
    set total_cpu  [expr {$total_cpu + $cpu}]
    set total_wall [expr {$total_wall + $wall}]
    if {![string match signoff:* $name]} {
        lappend parts [list $cpu "" "step $name"]
        continue
    }

    set config [string range $name 8 end]
    set config_dir [file join $signoff_root $config]
    set spec_dir [file join $config_dir spec]
    if {![file isdirectory $spec_dir]} {
        fail "no spec folder in $config_dir"
    }
    set used 0.0
    dict for {bench entry} [spec_seconds $spec_dir] {
        lassign $entry seconds runs
        lappend parts [list $seconds $runs "bench $config/$bench"]
        set used [expr {$used + $seconds}]
    }
    foreach fault_dir [lsort [glob -nocomplain -type d -directory [file join $config_dir faults] *]] {
        set fault_spec [file join $fault_dir run spec]
        if {![file isdirectory $fault_spec]} {
            fail "no run/spec folder in $fault_dir"
        }
        set seconds 0.0
        set runs 0
        dict for {bench entry} [spec_seconds $fault_spec] {
            set seconds [expr {$seconds + [lindex $entry 0]}]
            incr runs [lindex $entry 1]
        }
        lappend parts [list $seconds $runs "fault $config/[file tail $fault_dir]"]
        set used [expr {$used + $seconds}]
    }

    # The parts are a share of the step, so more than the step is a misread
    set rest [expr {$cpu - $used}]
    if {$rest < -1.0} {
        fail [format "the runs of %s add up to %.1f s, more than the step's %.1f s" $config $used $cpu]
    }
    lappend parts [list [expr {max($rest, 0.0)}] "" "rest of signoff:$config"]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

puts "CPU time of CI by part, largest first"
puts [format "%9s %5s  %s" cpu_s runs part]
foreach part [lsort -real -decreasing -index 0 [lsort -index 2 $parts]] {
    lassign $part seconds runs label
    puts [format "%9.1f %5s  %s" $seconds $runs $label]
}
puts [format "%9.1f %5s  total of %d steps, %.0f s of wall time" \
          $total_cpu "" [dict size $steps] $total_wall]
