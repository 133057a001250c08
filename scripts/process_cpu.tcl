# ============================================================================
# process_cpu.tcl            CPU time of a command bench and its children
# ============================================================================

# User and system time of the process and of every child it has waited
# for, in seconds. The command name in the stat line may hold spaces, so
# the fields are counted from the state letter after it.
proc process_cpu {{stat_file /proc/self/stat} {ticks ""}} {
    set handle [open $stat_file]
    set stat [read $handle]
    close $handle
    set close [string last ")" $stat]
    if {$close < 0} {
        error "no command name in $stat_file"
    }
    set fields [string trim [string range $stat [expr {$close + 1}] end]]
    if {![string is list $fields] || [llength $fields] < 15} {
        error "short stat line in $stat_file"
    }
    set times [lrange $fields 11 14]
    foreach value $times {
        if {![string is entier -strict $value] || $value < 0} {
            error "unreadable CPU ticks '$value' in $stat_file"
        }
    }
    if {$ticks eq ""} {
        set ticks [exec getconf CLK_TCK]
    }
    expr {([tcl::mathop::+ {*}$times])/double($ticks)}
}

# The figure that the CI's CPU report reads from a command bench's log
proc print_process_cpu {} {
    puts [format "cpu_s = %.2f" [process_cpu]]
}
