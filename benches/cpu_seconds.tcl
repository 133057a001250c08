# ============================================================================
# cpu_seconds.tcl            CPU time of one ngspice run from its log
# ============================================================================
# Reads run.log in $SIGNOFF_DIR (or the file named on the command line) and
# prints the sum of the "Total analysis time" lines. reset restarts that
# count, so every deck calls rusage before each reset and at its end.

proc analysis_seconds {log} {
    if {[catch {open $log} handle]} {
        error "cannot read $log"
    }
    set text [read $handle]
    close $handle
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S*)\s*$} $line -> value]} {
            if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
                error "unreadable analysis time '$value' in $log"
            }
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no analysis time in $log"
    }
    return $total
}

if {[info script] ne $::argv0} {
    return
}

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "error: no log named and SIGNOFF_DIR unset"
    exit 2
}
if {[catch {analysis_seconds $log} seconds]} {
    puts stderr "error: $seconds"
    exit 2
}
puts "cpu_s = $seconds"
