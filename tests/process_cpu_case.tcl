# ============================================================================
# process_cpu_case.tcl       drives process_cpu.tcl for the measure tests
# ============================================================================
# tclsh tests/process_cpu_case.tcl STAT_FILE TICKS, or "burn SECONDS" to
# wait for a child that uses that much CPU and print this process's figure.

source [file join [file dirname [info script]] .. scripts process_cpu.tcl]

lassign $argv source value
if {$source eq "burn"} {
    exec python3 -c "import time\nwhile time.process_time() < $value:\n    pass"
    print_process_cpu
} elseif {[catch {process_cpu $source $value} seconds]} {
    puts stderr "error: $seconds"
    exit 2
} else {
    puts [format "cpu_s = %.2f" $seconds]
}
