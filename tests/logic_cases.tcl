# ============================================================================
# logic_cases.tcl            result parsing of the logic bench script
# ============================================================================

package require Tcl 8.6

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tests logic run.tcl]
set cases  [file join $root tests cases]
set failed 0

# Expected output line, or fail for an exit 1 with an error line
foreach {name kind log expected} {
    logic_bench_count    bench logic_bench_count.log    {failures = 2}
    logic_bench_clean    bench logic_bench_clean.log    {failures = 0}
    logic_bench_garbled  bench logic_bench_garbled.log  fail
    logic_bench_mismatch bench logic_bench_mismatch.log fail
    logic_bench_missing  bench logic_bench_missing.log  fail
    logic_bench_two      bench logic_bench_two.log      fail
    logic_bench_no_file  bench no_such_log.log          fail
    logic_reset_count    reset logic_reset_count.log    {unknown_outputs = 3}
    logic_reset_garbled  reset logic_reset_garbled.log  fail
    logic_reset_missing  reset logic_reset_missing.log  fail
    logic_reset_sum      reset logic_reset_sum.log      fail
    logic_reset_eight    reset logic_reset_eight.log    fail
} {
    set status [catch {exec tclsh $script -parse $kind [file join $cases $log] 2>@1} output]
    set output [string trim [lindex [split $output \n] 0]]
    if {$expected eq "fail"} {
        set ok [expr {$status != 0 && [string match "error: *" $output]}]
        set detail "expected exit 1 with an error line, got [expr {$status ? {exit 1} : {exit 0}}]: $output"
    } else {
        set ok [expr {$status == 0 && $output eq $expected}]
        set detail "expected '$expected', got '$output'"
    }
    if {$ok} {
        puts "PASS $name $detail"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

exit [expr {$failed > 0}]
