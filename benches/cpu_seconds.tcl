# ============================================================================
# cpu_seconds.tcl            CPU time of one ngspice run from its log
# ============================================================================
# Reads run.log in $SIGNOFF_DIR (or the file named on the command line) and
# prints the last "Total analysis time" that rusage reported. The deck calls
# rusage right after its transient, because reset restarts that count.

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "error: no log named and SIGNOFF_DIR unset"
    exit 2
}
if {![file readable $log]} {
    puts stderr "error: cannot read $log"
    exit 2
}

set handle [open $log]
set text [read $handle]
close $handle

set seconds ""
foreach line [split $text \n] {
    if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> value]} {
        if {![string is double -strict $value] || $value < 0} {
            puts stderr "error: unreadable analysis time '$value' in $log"
            exit 2
        }
        set seconds $value
    }
}
if {$seconds eq ""} {
    puts stderr "error: no analysis time in $log"
    exit 2
}
puts "cpu_s = $seconds"
