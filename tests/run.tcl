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
# Own rule script
# ----------------------------------------------------------------------------

set rules_dir  [file join $build_root rules]
set rule_cases {}
lassign [logged [file join $build_root rules_cases.log] klayout -b -r \
             [file join $root tests cases rules_cases.rb] -rd out=$rules_dir] ok listing
if {!$ok} {
    outcome 0 rules_cases "drawing the cases failed; see build/tests/rules_cases.log"
    set listing ""
}

foreach line [split [string trim $listing] \n] {
    set cells [lassign $line kind name lu_b wide_space]
    lappend rule_cases $name
    set paths {}
    foreach {gds cell} $cells {
        lappend paths [file join $rules_dir $gds] $cell
    }
    if {$kind eq "cell"} {
        set command [list klayout -b -r [file join $root layout rules.drc] \
                         -rd gds=[lindex $paths 0] -rd top=[lindex $paths 1]]
    } else {
        set command [list tclsh [file join $root layout rules.tcl] {*}$paths]
    }
    lassign [logged [file join $rules_dir $name.log] {*}$command] ran text
    set got [join [regexp -all -inline -line {^\w+ = \S+$} $text] "; "]
    if {$lu_b eq "fail"} {
        set ok [expr {!$ran && $got eq ""}]
        set got "[expr {$ran ? {exit 0} : {exit 1}}] $got"
        set expected "exit 1"
    } else {
        set expected "lu_b_violations = $lu_b; wide_space_violations = $wide_space"
        set ok [expr {$ran && $got eq $expected}]
    }
    outcome $ok $name "expected '$expected', got '[string trim $got]'"
}

# ----------------------------------------------------------------------------
# Finger merge of the extracted cells
# ----------------------------------------------------------------------------

set merge_script [file join $root layout merge_fingers.tcl]
set merge_dir    [file join $build_root merge]
file mkdir $merge_dir

set merged_case [file join $merge_dir merge_fingers.spice]
file delete $merged_case
lassign [logged [file join $merge_dir merge_fingers.log] tclsh $merge_script \
             [file join $root tests cases merge_fingers.spice] $merged_case] ran
set expected [join {
    {Xmerged0 a g b vss sg13_lv_nmos w=4u l=0.3u ad=0.76p as=1.06p pd=4.38u ps=6.53u m=4 pre_layout=0}
    {Xmerged1 a g c vss sg13_lv_pmos w=2u l=0.13u ad=1p as=1p pd=4u ps=4u m=1 pre_layout=0}
    {X5 a vss cap_cmim l=6u w=6u}
    {Xmerged2 a g b vss sg13_lv_nmos w=2u l=0.3u ad=0.76p as=0.76p pd=4.38u ps=4.38u m=1 pre_layout=0}
    {C0 a vss 1f}
} \n]
set got ""
if {$ran && [file exists $merged_case]} {
    set got [join [regexp -all -inline -line {^[XC].*$} [read_text $merged_case]] \n]
}
outcome [expr {$ran && $got eq $expected}] merge_fingers \
    "expected [llength [split $expected \n]] instance lines, got '[string map {\n { | }} $got]'"

foreach {name input} {
    merge_no_source_area merge_no_source_area.spice
    merge_garbled_area   merge_garbled_area.spice
    merge_continued      merge_continued.spice
    merge_no_device      merge_no_device.spice
    merge_missing_file   no_such_netlist.spice
} {
    lassign [logged [file join $merge_dir $name.log] tclsh $merge_script \
                 [file join $root tests cases $input] [file join $merge_dir $name.spice]] ran text
    outcome [expr {!$ran && [string match "error: *" $text]}] $name \
        "expected exit 1 with an error line, got [expr {$ran ? {exit 0} : {exit 1}}]"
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

# One ngspice run a core, eight at most
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 1
}
set channel [open |[list tclsh $measure -jobs [expr {min($cores, 8)}] 2>@1] r]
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

# ----------------------------------------------------------------------------
# make sim at the slow corner, as it is and with a planted miss
# ----------------------------------------------------------------------------
# make sim exits 0 when every row that applies holds, and not 0 on a missed
# row. The miss is CG1 at a tenth (tests/faults/input_cg1_tenth.patch),
# which fails gate_residual at every corner. It is planted as signoff plants
# its faults, in a copy of the project without build/, which draws its own
# layout first.

set sim_options   [list CORNER=ss VDD=1.08 TEMP=105]
set sim_benches   {ac s11 stab noise}
set nested_make   [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory]
set figure_line   {^%s ss_hot temp=105\.0 vdd=1\.08: \S+=}
set missed_row    {^row (\S+), missed\M}

# Bench figure lines of a make sim log, as the benches that printed one
proc sim_figures {text} {
    global sim_benches figure_line
    set found {}
    foreach bench $sim_benches {
        if {[regexp -line [format $figure_line $bench] $text]} {
            lappend found $bench
        }
    }
    return $found
}

lassign [logged [file join $build_root make_sim.log] {*}$nested_make -C $root sim {*}$sim_options] \
    ok text
set found [sim_figures $text]
set rows  [lmap {line name} [regexp -all -inline -line $missed_row $text] {set name}]
outcome [expr {$ok && $found eq $sim_benches && [llength $rows] == 0}] make_sim_ss_hot_clean \
    "expected exit 0 and figure lines of $sim_benches with no missed row, got\
     [expr {$ok ? {exit 0} : {a non-zero exit}}], figure lines of '$found', missed\
     '[join $rows]'; see build/tests/make_sim.log"

# The copy: the files that git tracks or would add, as the work tree has them
set fault_root  [file join $build_root sim_fault]
set fault_patch [file join $root tests faults input_cg1_tenth.patch]
set fault_log   [file join $build_root sim_fault.log]
file delete -force $fault_root
file mkdir $fault_root
set problem ""
if {[catch {exec git -C $root ls-files -z --cached --others --exclude-standard} listing]} {
    set problem "git ls-files failed: [lindex [split $listing \n] 0]"
} else {
    foreach path [split [string trimright $listing \0] \0] {
        if {[catch {file lstat [file join $root $path] info}]} {
            continue
        }
        file mkdir [file dirname [file join $fault_root $path]]
        file copy [file join $root $path] [file join $fault_root $path]
    }
}
foreach {step command} [list \
        patch  [list patch -d $fault_root -p1 --batch --forward -i $fault_patch] \
        layout [list {*}$nested_make -C $fault_root layout]] {
    if {$problem ne ""} {
        break
    }
    lassign [logged [file join $build_root sim_fault_$step.log] {*}$command] ok
    if {!$ok} {
        set problem "$step failed in the copy; see build/tests/sim_fault_$step.log"
    }
}
if {$problem eq ""} {
    lassign [logged $fault_log {*}$nested_make -C $fault_root sim {*}$sim_options] ok text
    set rows [lmap {line name} [regexp -all -inline -line $missed_row $text] {set name}]
    outcome [expr {!$ok && "gate_residual" in $rows}] make_sim_ss_hot_cg1_tenth \
        "expected a non-zero exit and row gate_residual missed, got\
         [expr {$ok ? {exit 0} : {a non-zero exit}}] with missed rows '[join $rows]';\
         see build/tests/sim_fault.log"
} else {
    outcome 0 make_sim_ss_hot_cg1_tenth $problem
}

# ----------------------------------------------------------------------------
# Case scripts of the flow, logic, model and datasheet scripts
# ----------------------------------------------------------------------------
# Each prints one PASS or FAIL line a case. A script that stops, or prints
# no case, fails.

set case_names {}
foreach script {flow_cases.tcl logic_cases.tcl model_cases.tcl datasheet_cases.tcl} {
    set stopped [catch {exec tclsh [file join $root tests $script] 2>@1} text]
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL) (\S+) ?(.*)$} $line -> verdict name detail]} {
            outcome [expr {$verdict eq "PASS"}] $name $detail
            lappend case_names $name
            incr count
        } elseif {[string trim $line] ne ""} {
            puts $line
        }
    }
    if {$stopped || $count == 0} {
        outcome 0 $script "the script stopped or printed no case"
    }
}

foreach name [dict keys $known] {
    if {$name ni [split $names \n] && $name ni $rule_cases && $name ni $case_names
        && $name ni {make_sim_ss_hot_clean make_sim_ss_hot_cg1_tenth}} {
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
