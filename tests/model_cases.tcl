# ============================================================================
# model_cases.tcl            known-answer tests of the LNA model and its fit
# ============================================================================

package require Tcl 8.6

set root       [file normalize [file join [file dirname [info script]] ..]]
set build_root [file join $root build tests model]
set case_root  [file join $root tests cases]
source [file join $root model measures.tcl]

file delete -force $build_root
file mkdir $build_root

set pi      [expr {acos(-1)}]
set passed  0
set failed  0

proc outcome {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name $detail"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
    flush stdout
}

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative*abs($expected) + 1e-30}
}

# Runs a script that must raise an error; returns the error or ""
proc raised {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}

# ----------------------------------------------------------------------------
# Tank fit
# ----------------------------------------------------------------------------

# Admittance of C, G and L with series r, 1.9 to 3.1 GHz in 1 MHz steps
proc tank_table {c g l r {from 1.9e9} {to 3.1e9}} {
    global pi
    set freqs {}
    set conductance {}
    set susceptance {}
    for {set f $from} {$f <= $to + 1.0} {set f [expr {$f + 1e6}]} {
        set w [expr {2.0*$pi*$f}]
        set d [expr {$r*$r + $w*$w*$l*$l}]
        lappend freqs $f
        lappend conductance [expr {$g + $r/$d}]
        lappend susceptance [expr {$w*$c - $w*$l/$d}]
    }
    list $freqs $conductance $susceptance
}

set centre [expr {1.0/(2.0*$pi*sqrt(2e-9*2.13e-12))}]
set fit [::model::rlc_fit {*}[tank_table 2.13e-12 [expr {1.0/300}] 2e-9 0.0]]
outcome [expr {[close_to [dict get $fit centre] $centre 1e-4] && [close_to [dict get $fit r] 300 1e-3]
               && [close_to [dict get $fit c] 2.13e-12 1e-3] && [close_to [dict get $fit l] 2e-9 1e-3]
               && [dict get $fit r_series] < 1e-3}] \
    model_rlc_parallel [format "centre %.6g Hz (%.6g), R %.5g ohm (300), r %.3g ohm (0)" \
                            [dict get $fit centre] $centre [dict get $fit r] [dict get $fit r_series]]

set fit [::model::rlc_fit {*}[tank_table 2.0e-12 1e-3 2e-9 2.555]]
outcome [expr {[close_to [dict get $fit r_series] 2.555 0.01] && [close_to [dict get $fit g_parallel] 1e-3 0.01]
               && [close_to [dict get $fit c] 2.0e-12 1e-3] && [close_to [dict get $fit l] 2e-9 1e-3]}] \
    model_rlc_coil [format "r %.4g ohm (2.555), G %.4g S (0.001), C %.5g F (2e-12), L %.5g H (2e-9)" \
                        [dict get $fit r_series] [dict get $fit g_parallel] [dict get $fit c] [dict get $fit l]]

set message [raised {::model::rlc_fit {*}[tank_table 2.13e-12 3e-3 2e-9 0.0 1.9e9 2.0e9]}]
outcome [string match "*does not cross zero*" $message] model_rlc_no_resonance "error: $message"

foreach {name file pattern} {
    model_table_garbled model_garbled_table.txt "*not a number*"
    model_table_short   model_short_row.txt     "*fields*"
    model_table_missing model_no_such_table.txt "missing table*"
} {
    set message [raised {::model::read_table [file join $case_root $file] frequency {tank_g tank_b}}]
    outcome [string match $pattern $message] $name "error: $message"
}

# ----------------------------------------------------------------------------
# Worst over codes
# ----------------------------------------------------------------------------

set rising  [::model::worst min {280 295 310}]
set falling [::model::worst min {310 295 280}]
outcome [expr {$rising eq {280 0} && $falling eq {280 2}}] model_worst_min "got $rising and $falling"
set rising  [::model::worst max {0.9 1.2 1.5}]
set falling [::model::worst max {1.5 1.2 0.9}]
outcome [expr {$rising eq {1.5 2} && $falling eq {1.5 0}}] model_worst_max "got $rising and $falling"
set message [raised {::model::worst min {1.0 x}}]
outcome [string match "not a number*" $message] model_worst_garbled "error: $message"

# Low gain keeps the code of the most high gain, not its own best
set rising  [::model::calibrated {10 12 11 9} {0 -1 2 1}]
set falling [::model::calibrated {9 11 12 10} {1 2 -1 0}]
set message [raised {::model::calibrated {10 12 11 9} {0 -1 2}}]
outcome [expr {$rising eq {1 12 -1} && $falling eq {2 12 -1} && $message ne ""}] model_calibrated_code \
    "got $rising and $falling (code, high, low); short low list: $message"

set steps [::model::centre_steps {2.6e9 2.57e9 2.55e9}]
outcome [expr {[close_to [lindex $steps 0] 1.153846 1e-5] && [close_to [lindex $steps 1] 0.778210 1e-5]}] \
    model_centre_steps "got $steps"

# ----------------------------------------------------------------------------
# Values, tones and settling
# ----------------------------------------------------------------------------

set values [list [::model::spice_value 40f] [::model::spice_value 26u] [::model::spice_value 1.5meg]]
set message [raised {::model::spice_value 4x0}]
outcome [expr {[close_to [lindex $values 0] 40e-15 1e-12] && [close_to [lindex $values 1] 26e-6 1e-12]
               && [close_to [lindex $values 2] 1.5e6 1e-12] && $message ne ""}] \
    model_spice_value "got $values; 4x0: $message"

set level [::model::source_dbm 0.0355656]
outcome [close_to $level -25.0 1e-4] model_source_dbm [format "35.57 mV gives %.4f dBm (-25)" $level]

# A cube on a real 25 mS, two tones with unequal amplitudes and phases
proc cube_case {g3} {
    global pi
    set step 2.5e-12
    set pin {}
    set drain {}
    for {set i 0} {$i < 40000} {incr i} {
        set t [expr {$i*$step}]
        set v [expr {0.02*cos(2*$pi*2.43e9*$t + 0.3) + 0.015*cos(2*$pi*2.45e9*$t - 1.1)}]
        lappend pin $v
        lappend drain [expr {-0.025*$v + $g3*$v*$v*$v}]
    }
    foreach {name f} {low 2.43e9 high 2.45e9 im_low 2.41e9 im_high 2.47e9} {
        set p_$name [::model::phasor $pin $step 0 39999 $f]
        set d_$name [::model::phasor $drain $step 0 39999 $f]
    }
    ::model::cubic_fit $p_low $p_high $p_im_low $p_im_high $d_im_low $d_im_high {-0.025 0.0}
}
set up [cube_case 0.4]
set down [cube_case -0.4]
outcome [expr {[close_to $up 0.4 0.01] && [close_to $down -0.4 0.01]}] model_cubic_fit \
    [format "g3 %.5g (0.4) and %.5g (-0.4)" $up $down]

# 60 dB between the smaller fundamental and the larger third-order product
set source [expr {sqrt(8.0*50.0*1e-3*0.01)}]
set first  [::model::iip3_dbm $source {1.0 0.0} {0.0 1.2} {0.0 1e-3} {5e-4 0.0}]
set second [::model::iip3_dbm $source {0.0 1.2} {1.0 0.0} {5e-4 0.0} {0.0 1e-3}]
outcome [expr {[close_to $first 10.0 1e-6] && [close_to $second 10.0 1e-6]}] model_iip3_measure \
    [format "-20 dBm and 60 dBc give %.4f and %.4f dBm (10)" $first $second]

set times {}
set values {}
for {set i 0} {$i < 8000} {incr i} {
    set t [expr {$i*5e-12}]
    lappend times $t
    lappend values [expr {$t < 10e-9 ? 0.40 : 0.45 - 0.05*exp(-($t - 10e-9)/6e-9)}]
}
set tau [::model::time_constant $times $values 10e-9 0.45]
set message [raised {::model::time_constant $times $values 10e-9 0.40}]
outcome [expr {[close_to $tau 6e-9 0.01] && $message ne ""}] model_time_constant \
    [format "tau %.4g s (6e-9); no change: %s" $tau $message]

set text [read [set handle [open [file join $case_root model_phasor_garbled.log]]]]
close $handle
set message [raised {::model::phasors $text}]
set garbled [raised {::model::figure [::model::figures "gain_error_db = n/a"] gain_error_db}]
set absent  [raised {::model::figure [::model::figures "iip3_dbm = 2.8"] gain_error_db}]
outcome [expr {[string match "garbled phasor*" $message] && $garbled ne "" && $absent ne ""}] \
    model_log_garbled "errors: $message; $garbled; $absent"

# ----------------------------------------------------------------------------
# Input stage in both gain modes
# ----------------------------------------------------------------------------
# A stand-in two-port with y = g + j omega c in each mode runs through the
# fit's own deck, model/input_y.sp.

set stage_values {
    g11_high  25e-3    c11_high 300e-15  g21_high -25e-3    c21_high 100e-15
    g22_high  0.1e-3   c22_high 30e-15
    g11_low   24e-3    c11_low  310e-15  g21_low  -6.25e-3  c21_low  25e-15
    g22_low   0.4e-3   c22_low  76e-15
}

proc stage_expected {mode y} {
    global stage_values pi
    set w [expr {2.0*$pi*2.44e9}]
    set index [string range $y 1 end]
    list [dict get $stage_values g${index}_$mode] [expr {$w*[dict get $stage_values c${index}_$mode]}]
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

proc run_stage_deck {} {
    global build_root case_root root kit stage_values
    set dir [file join $build_root stage]
    file mkdir $dir
    set models [file join $kit libs.tech ngspice models]
    set header [list "* stand-in conditions" \
                    ".lib [file join $models cornerMOSlv.lib] mos_tt" \
                    ".lib [file join $models cornerRES.lib] res_typ" \
                    ".lib [file join $models cornerCAP.lib] cap_typ" \
                    ".temp 27" ".param vdd=1.2" \
                    ".include [file join $root models inductors.spice]"]
    dict for {name value} $stage_values {
        lappend header [format ".param %s=%.12g" $name $value]
    }
    ::model::write_text [file join $dir header.spice] "[join $header \n]\n"
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $dir
    set fields [list @HEADER@ [file join $dir header.spice] \
                    @NETLIST@ [file join $case_root model_standin_stage.spice] @ROOT@ $root \
                    @STDCELLS@ [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    ::model::write_text [file join $dir input_y.sp] \
        [::model::fill_deck [file join $root model input_y.sp] $fields]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b input_y.sp >& input_y.log}]
    cd $here
    if {$failed} {
        error "ngspice failed; see build/tests/model/stage/input_y.log"
    }
    return [file join $dir input_y.txt]
}

set stage ""
if {[catch {::model::read_stage [run_stage_deck] 2.44e9} stage]} {
    foreach mode {high low} {
        outcome 0 model_stage_fit_$mode "no stage fit: $stage"
    }
    set stage ""
} else {
    foreach mode {high low} {
        set ok 1
        set detail {}
        foreach y {y11 y21 y22} {
            set got [dict get $stage $mode $y]
            set expected [stage_expected $mode $y]
            set ok [expr {$ok && [::model::cabs [::model::csub $got $expected]] <= 1e-6*[::model::cabs $expected]}]
            lappend detail [format "%s %.5g%+.5gj mS (%.5g%+.5gj)" $y \
                                {*}[::model::cscale $got 1e3] {*}[::model::cscale $expected 1e3]]
        }
        outcome $ok model_stage_fit_$mode [join $detail ", "]
    }
}

foreach {name file pattern} {
    model_stage_no_low      model_input_y_no_low.txt      "*no column y11_low_re*"
    model_stage_garbled_low model_input_y_garbled_low.txt "*not a number*"
} {
    set message [raised {::model::read_stage [file join $case_root $file] 2.44e9}]
    outcome [string match $pattern $message] $name "error: $message"
}

# ----------------------------------------------------------------------------
# Model run logs
# ----------------------------------------------------------------------------

set text [::model::read_text [file join $case_root model_run_no_low.log]]
set message [raised {::model::run_phasors $text {"" _low}}]
set low_line "phasor gain_low 6 2.440000e+09 1.000000000e-03 0.0 5.010000000e-04 -1.200000000e-05 9.850000000e-04 -2.700000000e-05"
set high_only [raised {::model::run_phasors $text {""}}]
outcome [expr {[string match "no gain_low phasor*" $message] && $high_only eq ""}] model_run_no_low \
    "error: $message; high gain alone: [expr {$high_only eq "" ? "read" : $high_only}]"

# The same lines with the low-gain ones first or last give the same gains
set lines [split [string trim $text] \n]
set high_lines [lsearch -all -inline -not -glob $lines "phasor *_low *"]
set low_lines  [concat [list $low_line] [lsearch -all -inline -glob $lines "phasor *_low *"]]
set gains {}
foreach order [list [concat $high_lines $low_lines] [concat $low_lines $high_lines]] {
    if {[catch {
        set found [::model::run_phasors [join $order \n] {"" _low}]
        lappend gains [format "%.4f %.4f %.4g" \
            [::model::phasor_gain_db [dict get $found "" gain]] \
            [::model::phasor_gain_db [dict get $found _low gain]] \
            [::model::cabs [::model::tone_out [dict get $found _low tones] 2.41e9]]]
    } message]} {
        lappend gains "error: $message"
    }
}
set expected_high [::model::db20 [expr {hypot(3.94e-3, 1.1e-4)/hypot(5.01e-4, 1.2e-5)}]]
set expected_low  [::model::db20 [expr {hypot(9.85e-4, 2.7e-5)/hypot(5.01e-4, 1.2e-5)}]]
set expected [format "%.4f %.4f %.4g" $expected_high $expected_low [expr {hypot(5.2e-6, 2.5e-7)}]]
outcome [expr {[lindex $gains 0] eq $expected && [lindex $gains 1] eq $expected}] model_run_phasor_order \
    "low gain last: [lindex $gains 0]; first: [lindex $gains 1] (expected $expected)"

set figures ""
for {set code 0} {$code < 16} {incr code} {
    append figures "lna_gain_db_$code = [expr {18.0 - abs($code - 6)}]\n"
    if {$code != 9} {
        append figures "lna_gain_low_db_$code = [expr {5.0 - abs($code - 6)}]\n"
    }
}
set missing [raised {::model::code_figures [::model::figures $figures] lna_gain_low_db_}]
set garbled [raised {::model::code_figures [::model::figures "$figures\nlna_gain_low_db_9 = nan"] lna_gain_low_db_}]
set high [::model::code_figures [::model::figures $figures] lna_gain_db_]
outcome [expr {$missing eq "no figure lna_gain_low_db_9" && [string match "*not a number*" $garbled]
               && [lindex $high 6] == 18.0}] model_lna_low_missing "errors: $missing; $garbled"

set text ""
for {set code 0} {$code < 16} {incr code} {
    append text "centre_hz $code [expr {2.6e9 - $code*25e6}]\n"
    if {$code != 11} {
        append text "centre_low_hz $code [expr {2.6e9 - $code*25e6 - 1e6}]\n"
    }
}
set high [::model::centres $text centre_hz]
set missing [raised {::model::centres $text centre_low_hz}]
set garbled [raised {::model::centres "$text\ncentre_low_hz 11 2.3x9" centre_low_hz}]
outcome [expr {[lindex $high 11] == 2.325e9 && [string match "no centre_low_hz line for code 11" $missing]
               && [string match "garbled centre line*" $garbled]}] model_centres_low_missing \
    "code 11 high [lindex $high 11] Hz; errors: $missing; $garbled"

# ----------------------------------------------------------------------------
# Model with the stand-in values
# ----------------------------------------------------------------------------

set sources [list [file join $root model dulna_model_tb.sv] [file join $root model dulna.sv] \
                 [file join $root rtl dulna_cal.sv]]

proc build_icarus {name params args} {
    global build_root sources
    set dir [file join $build_root $name]
    file mkdir $dir
    file copy -force $params [file join $dir dulna_params.svh]
    set image [file join $dir model.vvp]
    set here [pwd]
    cd $dir
    set failed [catch {exec iverilog -g2012 -I $dir {*}$args -o $image {*}$sources >& [file join $dir build.log]}]
    cd $here
    if {$failed} {
        return ""
    }
    return [list vvp -n $image]
}

proc run_image {command name args} {
    global build_root
    set log [file join $build_root $name.log]
    if {[catch {exec {*}$command {*}$args >& $log}]} {
        return ""
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^model_run = done$} $text]} {
        return ""
    }
    return $text
}

# Tank impedance of code 6 in either mode. Low gain adds 900 ohm and one
# code step of 46 fF.
proc standin_tank {f {shift 0.0} {mode high}} {
    global pi
    set w [expr {2.0*$pi*$f}]
    set c [expr {2.13e-12*(1.0 + $shift/100.0)}]
    set g [expr {1.0/300}]
    if {$mode eq "low"} {
        set c [expr {$c + 46e-15*(1.0 + $shift/100.0)}]
        set g [expr {$g + 1.0/900}]
    }
    ::model::cdiv {1.0 0.0} [list $g [expr {$w*$c - 1.0/($w*2e-9)}]]
}

# Source to pin: 50 ohm and 10 pF in series, then the stage's conductance,
# 20 fF and the choke
proc standin_input {f {conductance 25e-3}} {
    global pi
    set w [expr {2.0*$pi*$f}]
    set series [list 50.0 [expr {-1.0/($w*10e-12)}]]
    set shunt [::model::cadd [list $conductance [expr {$w*20e-15}]] \
                   [::model::cdiv {1.0 0.0} [list 15.0 [expr {$w*10e-9}]]]]
    ::model::cdiv {1.0 0.0} [::model::cadd {1.0 0.0} [::model::cmul $series $shunt]]
}

# IIP3 of the stand-in from the analytic tones of a transconductance gm
# with cube g3 into the tank of a mode
proc standin_iip3 {amplitude gm g3 mode} {
    set v1 [::model::cabs [::model::cscale [standin_input 2.43e9] $amplitude]]
    set v2 [::model::cabs [::model::cscale [standin_input 2.45e9] $amplitude]]
    ::model::iip3_dbm $amplitude \
        [list [expr {[::model::cabs [standin_tank 2.43e9 0.0 $mode]]*$v1*abs(-$gm + $g3*(0.75*$v1*$v1 + 1.5*$v2*$v2))}] 0] \
        [list [expr {[::model::cabs [standin_tank 2.45e9 0.0 $mode]]*$v2*abs(-$gm + $g3*(0.75*$v2*$v2 + 1.5*$v1*$v1))}] 0] \
        [list [expr {[::model::cabs [standin_tank 2.41e9 0.0 $mode]]*0.75*abs($g3)*$v1*$v1*$v2}] 0] \
        [list [expr {[::model::cabs [standin_tank 2.47e9 0.0 $mode]]*0.75*abs($g3)*$v2*$v2*$v1}] 0]
}

# Phasors of one tag
proc tagged {found tag} {
    lmap item $found {expr {[dict get $item tag] eq $tag ? $item : [continue]}}
}

# Frequency where the phase of out over pin falls through zero
proc phase_zero {found} {
    set previous ""
    foreach item [lsort -real -index 1 [lmap item $found {list $item [dict get $item freq]}]] {
        lassign $item entry freq
        set ratio [::model::cdiv [dict get $entry out] [dict get $entry pin]]
        set phase [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
        if {$previous ne ""} {
            lassign $previous last_freq last_phase
            if {$last_phase > 0.0 && $phase <= 0.0} {
                return [expr {$last_freq + $last_phase/($last_phase - $phase)*($freq - $last_freq)}]
            }
        }
        set previous [list $freq $phase]
    }
    return 0.0
}

set standin [file join $case_root model_standin.svh]
set sweep_args {+no_calibration +no_tones +low_gain +sweep_first_code=6 +sweep_last_code=6
                +sweep_start_hz=2.40e9 +sweep_stop_hz=2.48e9 +sweep_step_hz=10e6}
set icarus [build_icarus standin $standin]
set icarus_text ""
if {$icarus eq ""} {
    outcome 0 model_standin_build "iverilog did not build the stand-in model; see build/tests/model/standin/build.log"
} else {
    set icarus_text [run_image $icarus standin_sweep {*}$sweep_args]
    if {$icarus_text eq "" || [catch {::model::phasors $icarus_text} found]} {
        outcome 0 model_standin_centre "the stand-in sweep failed; see build/tests/model/standin_sweep.log"
        outcome 0 model_standin_low_centre "the stand-in sweep failed; see build/tests/model/standin_sweep.log"
    } else {
        set measured [phase_zero [tagged $found sweep]]
        regexp -line {^centre_hz 6 (\S+)$} $icarus_text -> printed
        set error_pct [expr {($measured/$centre - 1.0)*100.0}]
        outcome [expr {abs($error_pct) < 0.1 && [close_to $printed $centre 1e-4]}] model_standin_centre \
            [format "phase zero at %.6g Hz, %.4f%% from %.6g Hz; centre_hz %.6g" \
                 $measured $error_pct $centre $printed]

        set at_carrier [lsearch -inline -glob [lmap item [tagged $found sweep] {list [dict get $item freq] $item}] 2.44*]
        set entry [lindex $at_carrier 1]
        set gain [::model::phasor_gain_db $entry]
        set expected [::model::db20 [expr {0.025*[::model::cabs [standin_tank 2.44e9]]}]]
        outcome [expr {abs($gain - $expected) < 0.05}] model_standin_gain \
            [format "%.4f dB at 2.44 GHz (%.4f)" $gain $expected]

        # Low gain puts code 6 where code 7 is in high gain
        set low_centre [expr {1.0/(2.0*$pi*sqrt(2e-9*2.176e-12))}]
        set measured [phase_zero [tagged $found sweep_low]]
        if {[catch {
            set high [::model::centres $icarus_text centre_hz]
            set low  [::model::centres $icarus_text centre_low_hz]
        } message]} {
            outcome 0 model_standin_low_centre "no centres: $message"
        } else {
            set error_pct [expr {($measured/$low_centre - 1.0)*100.0}]
            outcome [expr {abs($error_pct) < 0.1 && [close_to [lindex $low 6] $low_centre 1e-4]
                           && [close_to [lindex $low 6] [lindex $high 7] 1e-6]}] model_standin_low_centre \
                [format "phase zero at %.6g Hz, %.4f%% from %.6g Hz; centre_low_hz %.6g, code 7 high %.6g" \
                     $measured $error_pct $low_centre [lindex $low 6] [lindex $high 7]]
        }
    }

    # Calibration: code 6 peaks nearest 2.44 GHz. A 1 V offset keeps code 0.
    set text [run_image $icarus standin_cal +no_tones]
    set offset [build_icarus standin_offset $standin -Pdulna_model_tb.COMPARATOR_OFFSET=1.0]
    set offset_text [expr {$offset eq "" ? "" : [run_image $offset standin_offset +no_tones]}]
    if {[regexp -line {^cal_code = (\d+)$} $text -> code] && [regexp -line {^cal_time_ns = (\S+)$} $text -> took]
        && [regexp -line {^cal_code = (\d+)$} $offset_text -> offset_code]} {
        outcome [expr {$code == 6 && abs($took - 1155) <= 20 && $offset_code == 0}] model_standin_calibration \
            "code $code (6) after $took ns (1155), with 1 V comparator offset code $offset_code (0)"
    } else {
        outcome 0 model_standin_calibration "no calibration result; see build/tests/model/standin_cal.log"
    }

    # Two tones of 20 mV each in both modes, the cube's products against the
    # analytic ones, then the stage powered down
    set amplitude 0.02
    set text [run_image $icarus standin_tones +no_calibration +code=6 +tone_amplitude=$amplitude \
                  +low_gain +power_down]
    if {$text eq "" || [catch {::model::run_phasors $text {"" _low}} found]} {
        foreach name {model_standin_iip3 model_standin_low_gain model_standin_low_iip3} {
            outcome 0 $name "the stand-in tone run failed; see build/tests/model/standin_tones.log"
        }
    } else {
        foreach suffix {"" _low} mode {high low} gm {0.025 0.00625} g3 {-0.5 -0.125} {
            set name [expr {$mode eq "high" ? "model_standin_iip3" : "model_standin_low_iip3"}]
            set tones [dict get $found $suffix tones]
            set expected [standin_iip3 $amplitude $gm $g3 $mode]
            if {[catch {::model::iip3_dbm $amplitude \
                            [::model::tone_out $tones 2.43e9] [::model::tone_out $tones 2.45e9] \
                            [::model::tone_out $tones 2.41e9] [::model::tone_out $tones 2.47e9]} measured]} {
                outcome 0 $name "no IIP3: $measured"
            } else {
                outcome [expr {abs($measured - $expected) < 0.1}] $name [format "%.3f dBm (%.3f)" $measured $expected]
            }
        }

        set gain [::model::phasor_gain_db [dict get $found _low gain]]
        set expected [::model::db20 [expr {0.00625*[::model::cabs [standin_tank 2.44e9 0.0 low]]}]]
        set step [expr {[::model::phasor_gain_db [dict get $found "" gain]] - $gain}]
        outcome [expr {abs($gain - $expected) < 0.05}] model_standin_low_gain \
            [format "%.4f dB at 2.44 GHz (%.4f), %.3f dB under high gain" $gain $expected $step]
    }

    # Powered down the stage passes nothing, and the pin loses the stage's
    # 25 mS
    set off [expr {$text eq "" ? {} : [tagged [::model::phasors $text] gain_off]}]
    if {[llength $off] != 1} {
        outcome 0 model_standin_power_down "no gain_off phasor; see build/tests/model/standin_tones.log"
    } else {
        set entry [lindex $off 0]
        set pin [::model::cabs [dict get $entry pin]]
        set ratio [expr {[::model::cabs [dict get $entry out]]/$pin}]
        set expected [expr {1e-3*[::model::cabs [standin_input 2.44e9 0.0]]}]
        outcome [expr {$ratio < 1e-6 && [close_to $pin $expected 0.01]}] model_standin_power_down \
            [format "out over pin %.3g (0), pin %.4f mV (%.4f)" $ratio [expr {$pin*1e3}] [expr {$expected*1e3}]]
    }
}

# The stage fitted above, written as the fit writes it, gives the gain of
# its own y21 and y22 on the stand-in tank of code 6 in each mode
proc fitted_gain {mode} {
    global pi stage_values
    set w [expr {2.0*$pi*2.44e9}]
    set y21 [stage_expected $mode y21]
    set tank [list [expr {1.0/300 + [dict get $stage_values g22_$mode]}] \
                  [expr {$w*(2.13e-12 + [dict get $stage_values c22_$mode]) - 1.0/($w*2e-9)}]]
    ::model::db20 [expr {[::model::cabs $y21]/[::model::cabs $tank]}]
}

if {$stage eq ""} {
    foreach mode {high low} {
        outcome 0 model_fit_gain_$mode "no stage fit to write"
    }
} else {
    set text [::model::read_text $standin]
    set written 0
    foreach mode {high low} infix {"" _LOW} {
        foreach y {y11 y21 y22} {
            foreach part {re im} index {0 1} {
                set name [string toupper $y]${infix}_[string toupper $part]_S
                incr written [regsub -line "^localparam real $name\\s.*\$" $text \
                                  [::model::svh_real $name [lindex [dict get $stage $mode $y] $index]] text]
            }
        }
    }
    set params [file join $build_root standin_fitted.svh]
    ::model::write_text $params $text
    set fitted [expr {$written == 12 ? [build_icarus standin_fitted $params] : ""}]
    set text [expr {$fitted eq "" ? "" : [run_image $fitted standin_fitted +no_calibration +code=6 +low_gain]}]
    if {$text eq "" || [catch {::model::run_phasors $text {"" _low}} found]} {
        foreach mode {high low} {
            outcome 0 model_fit_gain_$mode "$written of 12 values written, no model run; see build/tests/model/standin_fitted.log"
        }
    } else {
        foreach mode {high low} suffix {"" _low} {
            set gain [::model::phasor_gain_db [dict get $found $suffix gain]]
            set expected [fitted_gain $mode]
            outcome [expr {abs($gain - $expected) < 0.05}] model_fit_gain_$mode \
                [format "%.4f dB at 2.44 GHz (%.4f)" $gain $expected]
        }
    }
}

set shifted [build_icarus standin_shift $standin -Pdulna_model_tb.TANK_SHIFT_PCT=4.0]
set text [expr {$shifted eq "" ? "" : [run_image $shifted standin_shift +no_calibration +no_tones]}]
if {[regexp -line {^centre_hz 6 (\S+)$} $text -> printed]} {
    set expected [expr {$centre/sqrt(1.04)}]
    outcome [close_to $printed $expected 1e-4] model_tank_shift \
        [format "centre_hz at +4%% capacitance %.6g Hz (%.6g)" $printed $expected]
} else {
    outcome 0 model_tank_shift "no centre_hz from the shifted stand-in; see build/tests/model/standin_shift.log"
}

# Verilator gives the same sweep as Icarus, in both modes
set dir [file join $build_root verilator]
file mkdir $dir
file copy -force $standin [file join $dir dulna_params.svh]
if {[catch {exec verilator --binary --timing -j 2 --top-module dulna_model_tb +incdir+$dir \
                -Mdir [file join $dir obj] {*}$sources >& [file join $dir build.log]}]} {
    outcome 0 model_verilator "verilator did not build the stand-in model; see build/tests/model/verilator/build.log"
} else {
    set text [run_image [list [file join $dir obj Vdulna_model_tb]] verilator_sweep {*}$sweep_args]
    set worst 0.0
    set count 0
    if {$text ne "" && $icarus_text ne ""
        && ![catch {::model::phasors $text} mine] && ![catch {::model::phasors $icarus_text} theirs]
        && [llength $mine] == [llength $theirs]} {
        foreach a $mine b $theirs {
            set ratio [::model::cabs [::model::cdiv [dict get $a out] [dict get $b out]]]
            set worst [expr {max($worst, abs($ratio - 1.0))}]
            incr count
        }
    }
    outcome [expr {$count == 18 && $worst < 1e-9}] model_verilator \
        [format "%d output phasors, largest relative difference %.2g" $count $worst]
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

set broken [build_icarus params_missing [file join $case_root model_params_missing.svh]]
outcome [expr {$broken eq ""}] model_params_missing \
    [expr {$broken eq "" ? "iverilog refused the values without G3_S_PER_V2" : "the model built without G3_S_PER_V2"}]

set broken [build_icarus params_no_low [file join $case_root model_params_no_low.svh]]
outcome [expr {$broken eq ""}] model_params_no_low \
    [expr {$broken eq "" ? "iverilog refused the values without Y21_LOW_RE_S" : "the model built without Y21_LOW_RE_S"}]

set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join $root model fit.tcl] 2>@1} text]
outcome [expr {$status && [string match "*error: SIGNOFF_DIR is not set*" $text]}] model_fit_no_signoff \
    "expected exit 1 with an error line, got [expr {$status ? {exit 1} : {exit 0}}]: [lindex [split $text \n] 0]"

set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join $root model fit.tcl] --tank 2>@1} text]
outcome [expr {$status && [string match "*error: SIGNOFF_DIR is not set*" $text]}] model_fit_tank_no_signoff \
    "expected exit 1 with an error line, got [expr {$status ? {exit 1} : {exit 0}}]: [lindex [split $text \n] 0]"

set status [catch {exec tclsh [file join $root model fit.tcl] --simulator nokit 2>@1} text]
outcome [expr {$status && [string match "*error: --simulator*" $text]}] model_fit_bad_option \
    "expected exit 1 with an error line, got [expr {$status ? {exit 1} : {exit 0}}]: [lindex [split $text \n] 0]"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
