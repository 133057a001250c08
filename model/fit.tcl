# ============================================================================
# fit.tcl                    model fit from block runs, against transistors
# ============================================================================
# tclsh model/fit.tcl [--simulator icarus|verilator] [--lna-twotone] [--tank]
#
# Runs as the command of the model bench, from the project's root, with the
# corner's SPICE header and cell netlist named by signoff. --lna-twotone adds
# a two-tone transient of the whole LNA at the transistors' code in each gain
# mode, which takes minutes and is left out of sign-off. --tank stops after
# the bank fit and prints the tank's figures alone: the tank bench, which
# holds the Q row in about 2 s of CPU a corner instead of the model's 75 s.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measures.tcl]
source [file join $root scripts process_cpu.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# One figure line as signoff reads it
proc figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# ----------------------------------------------------------------------------
# Options and environment
# ----------------------------------------------------------------------------

set simulator icarus
set lna_twotone 0
set tank_only 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --simulator   { set arguments [lassign $arguments simulator] }
        --lna-twotone { set lna_twotone 1 }
        --tank        { set tank_only 1 }
        default       { fail "unknown option '$option'" }
    }
}
if {$simulator ni {icarus verilator}} {
    fail "--simulator takes icarus or verilator, not '$simulator'"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "cannot read $name ($env($name))"
    }
}
set run_dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $run_dir
set corner $env(SIGNOFF_CORNER)

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    fail "no ngspice start-up file of the kit at $spiceinit"
}
file copy -force $spiceinit [file join $run_dir .spiceinit]

# Kit buffers for the code pins of the whole-LNA run, as in the ac bench
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file readable $stdcells]} {
    fail "no standard-cell netlist of the kit at $stdcells"
}

set pi        [expr {acos(-1)}]
set carrier   2.44e9
set omega     [expr {2.0*$pi*$carrier}]
set tone_low  2.43e9
set tone_high 2.45e9

# -25 dBm from 50 ohm, open-circuit peak
set cal_amplitude [expr {sqrt(8.0*50.0*1e-3*10**(-25.0/10.0))}]

# Each tone of the two-tone tests, open-circuit peak (-20 dBm), and each
# tone on the pin for the stage's own square and cube
set tone_amplitude [expr {sqrt(8.0*50.0*1e-3*10**(-20.0/10.0))}]
set pin_tone       15e-3

# ----------------------------------------------------------------------------
# Design facts read from the top level and the ac bench
# ----------------------------------------------------------------------------

set top_text [::model::read_text [file join $root cells dulna_analog.spice]]
set wire [dict create]
foreach {line net value} [regexp -all -inline -line {^Cw_(\w+)\s+\S+\s+vss\s+(\S+)\s*$} $top_text] {
    dict set wire $net [::model::spice_value $value]
}
foreach net {tank out rfin} {
    if {![dict exists $wire $net]} {
        fail "cells/dulna_analog.spice has no wire load Cw_$net"
    }
}
if {![regexp -line {^XCO\s+tank\s+out\s+(cap_cmim\s.*?)\s*$} $top_text -> output_mim]} {
    fail "cells/dulna_analog.spice has no output MIM XCO from tank to out"
}
if {![regexp -line {^XCC\s+p1\s+rfin\s+(cap_cmim\s.*?)\s*$} \
          [::model::read_text [file join $root benches ac.sp]] -> couple_mim]} {
    fail "benches/ac.sp has no coupling MIM XCC from p1 to rfin"
}

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

set error_pattern {(?i)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector}

proc run_deck {name substitutions} {
    global here root run_dir env error_pattern
    global stdcells
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
                 @STDCELLS@ $stdcells]
    if {[catch {::model::fill_deck [file join $here $name.sp] [concat $map $substitutions]} text]} {
        fail $text
    }
    ::model::write_text [file join $run_dir $name.sp] $text

    set log [file join $run_dir $name.log]
    set started [clock milliseconds]
    set here_dir [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b $name.sp >& $log}]
    cd $here_dir
    set text [::model::read_text $log]
    set problems {}
    if {$status} {
        lappend problems "ngspice exited with an error"
    }
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems] > 0} {
        fail "$name.sp: [lindex $problems 0] (see $log)"
    }
    puts stderr [format "%s.sp ran in %.1f s" $name [expr {([clock milliseconds] - $started)/1000.0}]]
    return $text
}

proc table {name scale names} {
    global run_dir
    if {[catch {::model::read_table [file join $run_dir $name] $scale $names} result]} {
        fail $result
    }
    return $result
}

proc carrier_row {table} {
    global carrier
    if {[catch {::model::row_at $table frequency $carrier} row]} {
        fail $row
    }
    return $row
}

proc complex_at {row name} {
    list [dict get $row ${name}_re] [dict get $row ${name}_im]
}

# ----------------------------------------------------------------------------
# Input stage y-parameters
# ----------------------------------------------------------------------------

set input_log [run_deck input_y {}]
if {[catch {::model::figure [::model::figures $input_log] input_pin_dc_v} pin_dc]} {
    fail "input_y.sp: $pin_dc"
}
if {[catch {::model::read_stage [file join $run_dir input_y.txt] $carrier} stage]} {
    fail "input_y.sp: $stage"
}
foreach mode {high low} {
    foreach y {y11 y21 y22} {
        set ${y}_$mode [dict get $stage $mode $y]
    }
}
set y21_band [dict get $stage band]

# ----------------------------------------------------------------------------
# Other tank loads, output coupling and input network
# ----------------------------------------------------------------------------

run_deck loads [list @XCO@ $output_mim @XCC@ $couple_mim @CW_OUT@ [dict get $wire out]]
set loads [table loads.txt frequency {det_re det_im out_re out_im h_re h_im cc_re cc_im ch_re ch_im}]
set row [carrier_row $loads]
set y_det    [complex_at $row det]
set y_out    [complex_at $row out]
set transfer [complex_at $row h]
set z_couple [complex_at $row cc]
set z_choke  [complex_at $row ch]

set load_c [expr {([lindex $y_det 1] + [lindex $y_out 1])/$omega + [dict get $wire tank]}]
set load_g [expr {[lindex $y_det 0] + [lindex $y_out 0]}]
set couple_c [expr {-1.0/($omega*[lindex $z_couple 1])}]
set couple_r [lindex $z_couple 0]
set choke_l  [expr {[lindex $z_choke 1]/$omega}]
set choke_r  [lindex $z_choke 0]
if {$couple_c <= 0 || $choke_l <= 0} {
    fail "coupling MIM or choke has the wrong sign of reactance at $carrier Hz"
}

# ----------------------------------------------------------------------------
# Bank with the coil at every code
# ----------------------------------------------------------------------------

# The bank is fitted with the high-gain stage on the tank. Low gain differs
# only by the stage's own y22, which the model adds.
set others_c [expr {$load_c + [lindex $y22_high 1]/$omega}]
run_deck bank [list @CLOADS@ [format %.6e $others_c]]
set bank [dict create]
for {set code 0} {$code < 16} {incr code} {
    set columns [table bank_$code.txt frequency {tank_g tank_b}]
    if {[catch {::model::rlc_fit [dict get $columns frequency] [dict get $columns tank_g] \
                    [dict get $columns tank_b]} fit]} {
        fail "bank code $code: $fit"
    }
    dict set bank $code $fit
}

set tank_r {}
set tank_q {}
set centres {}
for {set code 0} {$code < 16} {incr code} {
    set fit [dict get $bank $code]
    set total_g [expr {1.0/[dict get $fit r] + [lindex $y22_high 0] + $load_g}]
    if {$total_g <= 0} {
        fail "tank conductance at code $code is not positive ($total_g S)"
    }
    set centre [dict get $fit centre]
    lappend centres $centre
    lappend tank_r [expr {1.0/$total_g}]
    lappend tank_q [expr {2.0*$pi*$centre*[dict get $fit c]/$total_g}]
}
set steps [::model::centre_steps $centres]

# The tank bench ends here: its figures need no transient and no model run
if {$tank_only} {
    lassign [::model::worst min $tank_q] tank_q_min tank_q_code
    lassign [::model::worst min $tank_r] tank_r_min tank_r_code
    figure tank_q_min      $tank_q_min %.3f
    figure tank_q_min_code $tank_q_code %d
    figure tank_r_min_ohm  $tank_r_min %.2f
    figure tank_r_min_code $tank_r_code %d
    print_process_cpu
    exit 0
}

# ----------------------------------------------------------------------------
# Two tones on the input stage's pin
# ----------------------------------------------------------------------------

set tone_step  2.5e-12
set tone_first 30e-9
set tone_window 100e-9
run_deck twotone [list @PIN_DC@ [format %.6e $pin_dc] @TONE_V@ [format %.6e $pin_tone] \
                      @TONE_LOW_HZ@ $tone_low @TONE_HIGH_HZ@ $tone_high \
                      @STOP_NS@ [expr {round(($tone_first + $tone_window)*1e9) + 1}]]
set tones [table twotone.txt time {pin drain input drain_low input_low}]
set times [dict get $tones time]
set first [expr {round($tone_first/$tone_step)}]
set last  [expr {$first + round($tone_window/$tone_step) - 1}]
if {[llength $times] <= $last || abs([lindex $times $first] - $tone_first) > 1e-13} {
    fail "twotone.txt does not hold a uniform window from [expr {$tone_first*1e9}] ns"
}
set im_low_hz  [expr {2*$tone_low - $tone_high}]
set im_high_hz [expr {2*$tone_high - $tone_low}]
foreach {name freq} [list low $tone_low high $tone_high im_low $im_low_hz im_high $im_high_hz \
                         sum [expr {$tone_low + $tone_high}]] {
    set pin_$name [::model::phasor [dict get $tones pin] $tone_step $first $last $freq]
}

# Square and cube of each mode, drain and input side
foreach mode {high low} suffix {"" _low} {
    foreach {name freq} [list im_low $im_low_hz im_high $im_high_hz sum [expr {$tone_low + $tone_high}]] {
        set drain_$name [::model::phasor [dict get $tones drain$suffix] $tone_step $first $last $freq]
        set input_$name [::model::phasor [dict get $tones input$suffix] $tone_step $first $last $freq]
    }
    set g3_$mode [::model::cubic_fit $pin_low $pin_high $pin_im_low $pin_im_high \
                      $drain_im_low $drain_im_high [set y21_$mode]]
    set g2_$mode [::model::square_fit $pin_low $pin_high $drain_sum]
    set g3_in_$mode [::model::cubic_fit $pin_low $pin_high $pin_im_low $pin_im_high \
                         $input_im_low $input_im_high [set y11_$mode]]
    set g2_in_$mode [::model::square_fit $pin_low $pin_high $input_sum]
}

# ----------------------------------------------------------------------------
# Detector transfer and settling
# ----------------------------------------------------------------------------
# Levels of the tank amplitude in V, each held 30 ns after 40 ns at zero.
# The detector settles within 0.1 mV in 25 ns at tt.

set det_levels {0 0.025 0.05 0.075 0.1 0.125 0.15 0.2 0.3}
set det_hold   30e-9
set det_start  40e-9
set det_ramp   0.5e-9
set points [list 0 0]
set t $det_start
foreach level [lrange $det_levels 1 end] {
    lappend points [format %.4fn [expr {$t*1e9}]] [lindex $points end]
    lappend points [format %.4fn [expr {($t + $det_ramp)*1e9}]] $level
    set t [expr {$t + $det_hold}]
}
set stop_ns [expr {round($t*1e9)}]
run_deck detector [list @ENVELOPE@ $points @CARRIER_HZ@ $carrier @STOP_NS@ $stop_ns]
set det [table detector.txt time {vdet envelope}]
set det_times [dict get $det time]
set det_values [dict get $det vdet]

set det_out {}
set t $det_start
foreach level $det_levels {
    if {$level == 0} {
        set end $det_start
    } else {
        set t [expr {$t + $det_hold}]
        set end $t
    }
    if {[catch {::model::mean_between $det_times $det_values [expr {$end - 5e-9}] $end} mean]} {
        fail "detector: $mean"
    }
    lappend det_out $mean
}

# Settling after the step that ends near the calibration's tank amplitude
set tau_level 4
set step_time [expr {$det_start + ($tau_level - 1)*$det_hold}]
if {[catch {::model::time_constant $det_times $det_values $step_time \
                [lindex $det_out $tau_level]} det_tau]} {
    fail "detector: $det_tau"
}

# ----------------------------------------------------------------------------
# Whole LNA at every code, for comparison only
# ----------------------------------------------------------------------------

set lna_log [run_deck lna [list @XCC@ $couple_mim @CARRIER_HZ@ $carrier]]
set lna [::model::figures $lna_log]
if {[catch {
    set lna_gains [::model::code_figures $lna lna_gain_db_]
    lassign [::model::calibrated $lna_gains [::model::code_figures $lna lna_gain_low_db_]] \
        transistor_code transistor_gain transistor_gain_low
} message]} {
    fail "lna.sp: $message"
}

# ----------------------------------------------------------------------------
# Parameters of the model
# ----------------------------------------------------------------------------

interp alias {} svh_real {} ::model::svh_real

proc svh_function {name values} {
    set lines [list "function automatic real ${name}(input int index);" "    case (index)"]
    set index 0
    foreach value $values {
        if {$index < [llength $values] - 1} {
            lappend lines [format "        %2d: return %s;" $index [::model::svh_number $value]]
        } else {
            lappend lines [format "        default: return %s;" [::model::svh_number $value]]
        }
        incr index
    }
    lappend lines "    endcase" "endfunction" ""
    return $lines
}

# The sleep timer is taken from the detector's schematic, not fitted: its
# 98 kohm and 0.49 pF cross the inverter threshold about 35 ns into a held
# det_reset, far from the half-cycle pulses of a calibration.
set sleep_ns 35.0

set condition "$corner, $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
set lines [list \
    "// ============================================================================" \
    "// dulna_params.svh           fitted values of the LNA model" \
    "// ============================================================================" \
    "// Generated by model/fit.tcl from the block runs at $condition." \
    "// make model at tt writes the copy kept in model/." \
    "" \
    [svh_real CARRIER_HZ         $carrier] \
    [svh_real SOURCE_R_OHM       50.0] \
    [svh_real COUPLE_C_F         $couple_c] \
    [svh_real COUPLE_R_OHM       $couple_r] \
    [svh_real PIN_WIRE_C_F       [dict get $wire rfin]] \
    [svh_real CHOKE_L_H          $choke_l] \
    [svh_real CHOKE_R_OHM        $choke_r] \
    [svh_real LOAD_C_F           $load_c] \
    [svh_real LOAD_G_S           $load_g] \
    [svh_real OUT_RE             [lindex $transfer 0]] \
    [svh_real OUT_IM             [lindex $transfer 1]] \
    "" \
    "// Input stage in high gain" \
    [svh_real Y11_RE_S           [lindex $y11_high 0]] \
    [svh_real Y11_IM_S           [lindex $y11_high 1]] \
    [svh_real Y21_RE_S           [lindex $y21_high 0]] \
    [svh_real Y21_IM_S           [lindex $y21_high 1]] \
    [svh_real Y22_RE_S           [lindex $y22_high 0]] \
    [svh_real Y22_IM_S           [lindex $y22_high 1]] \
    [svh_real G2_S_PER_V         $g2_high] \
    [svh_real G3_S_PER_V2        $g3_high] \
    [svh_real G2_IN_S_PER_V      $g2_in_high] \
    [svh_real G3_IN_S_PER_V2     $g3_in_high] \
    "" \
    "// Input stage in low gain" \
    [svh_real Y11_LOW_RE_S       [lindex $y11_low 0]] \
    [svh_real Y11_LOW_IM_S       [lindex $y11_low 1]] \
    [svh_real Y21_LOW_RE_S       [lindex $y21_low 0]] \
    [svh_real Y21_LOW_IM_S       [lindex $y21_low 1]] \
    [svh_real Y22_LOW_RE_S       [lindex $y22_low 0]] \
    [svh_real Y22_LOW_IM_S       [lindex $y22_low 1]] \
    [svh_real G2_LOW_S_PER_V     $g2_low] \
    [svh_real G3_LOW_S_PER_V2    $g3_low] \
    [svh_real G2_IN_LOW_S_PER_V  $g2_in_low] \
    [svh_real G3_IN_LOW_S_PER_V2 $g3_in_low] \
    "" \
    "// Detector" \
    [svh_real DET_TAU_NS         [expr {$det_tau*1e9}]] \
    [svh_real DET_SLEEP_NS       $sleep_ns] \
    [format "localparam int  %-18s = %d;" DET_POINTS [llength $det_levels]] \
    ""]
set bank_c {}
set bank_l {}
set bank_r {}
set bank_g {}
for {set code 0} {$code < 16} {incr code} {
    set fit [dict get $bank $code]
    lappend bank_c [expr {[dict get $fit c] - $others_c}]
    lappend bank_l [dict get $fit l]
    lappend bank_r [dict get $fit r_series]
    lappend bank_g [dict get $fit g_parallel]
}
lappend lines {*}[svh_function bank_c_f $bank_c]
lappend lines {*}[svh_function bank_l_h $bank_l]
lappend lines {*}[svh_function bank_coil_r_ohm $bank_r]
lappend lines {*}[svh_function bank_g_s $bank_g]
lappend lines {*}[svh_function det_amplitude_v $det_levels]
lappend lines {*}[svh_function det_level_v $det_out]
set params [file join $run_dir dulna_params.svh]
::model::write_text $params [join $lines \n]

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

set sources [list [file join $here dulna_model_tb.sv] [file join $here dulna.sv] \
                 [file join $root rtl dulna_cal.sv]]
set plusargs [list +cal_amplitude=$cal_amplitude +gain_amplitude=1e-3 +low_gain \
                  +tone_amplitude=$tone_amplitude +tone_low_hz=$tone_low +tone_high_hz=$tone_high]
set model_dir [file join $run_dir model_build]
file delete -force $model_dir
file mkdir $model_dir
set build_log [file join $run_dir model_build.log]
set run_log [file join $run_dir model_run.log]

# Icarus looks for an include in the working folder first, so the build runs
# beside this fit's dulna_params.svh
cd $run_dir
if {$simulator eq "icarus"} {
    set image [file join $model_dir dulna_model_tb.vvp]
    if {[catch {exec iverilog -g2012 -I $run_dir -o $image {*}$sources >& $build_log}]} {
        fail "iverilog did not build the model (see $build_log)"
    }
    set command [list vvp -n $image]
} else {
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --top-module dulna_model_tb \
                    +incdir+$run_dir -Mdir $model_dir {*}$sources >& $build_log}]} {
        fail "verilator did not build the model (see $build_log)"
    }
    set command [list [file join $model_dir Vdulna_model_tb]]
}
if {[catch {exec {*}$command {*}$plusargs >& $run_log}]} {
    fail "the model run failed (see $run_log)"
}
cd $root
set model_text [::model::read_text $run_log]
if {![regexp -line {^model_run = done$} $model_text]} {
    fail "the model run did not finish (see $run_log)"
}
set model [::model::figures $model_text]
if {[catch {
    set model_code [expr {int([::model::figure $model cal_code])}]
    set cal_time   [::model::figure $model cal_time_ns]
    set found [::model::run_phasors $model_text {"" _low}]
    set model_centres     [::model::centres $model_text centre_hz]
    set model_centres_low [::model::centres $model_text centre_low_hz]
} message]} {
    fail "model run: $message"
}

foreach mode {high low} suffix {"" _low} {
    set tones [dict get $found $suffix tones]
    if {[catch {
        set model_gain_$mode [::model::phasor_gain_db [dict get $found $suffix gain]]
        set iip3_$mode [::model::iip3_dbm $tone_amplitude \
                            [::model::tone_out $tones $tone_low] [::model::tone_out $tones $tone_high] \
                            [::model::tone_out $tones $im_low_hz] [::model::tone_out $tones $im_high_hz]]
    } message]} {
        fail "model measures, $mode gain: $message"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

lassign [::model::worst min $tank_r] tank_r_min tank_r_code
lassign [::model::worst min $tank_q] tank_q_min tank_q_code
lassign [::model::worst min $steps] step_min step_min_code
lassign [::model::worst max $steps] step_max step_max_code
lassign [::model::worst min $y21_band] y21_band_min
lassign [::model::worst max $y21_band] y21_band_max

figure gain_error_db        [expr {abs($model_gain_high - $transistor_gain)}] %.4f
figure gain_error_low_db    [expr {abs($model_gain_low - $transistor_gain_low)}] %.4f
figure iip3_dbm             $iip3_high %.3f
figure iip3_low_dbm         $iip3_low %.3f
figure model_code           $model_code %d
figure transistor_code      $transistor_code %d
figure model_gain_db        $model_gain_high %.4f
figure transistor_gain_db   $transistor_gain %.4f
figure model_gain_low_db    $model_gain_low %.4f
figure lna_gain_low_db      $transistor_gain_low %.4f
figure model_gain_step_db   [expr {$model_gain_high - $model_gain_low}] %.4f
figure model_cal_time_ns    $cal_time %.1f
figure tank_r_min_ohm       $tank_r_min %.2f
figure tank_r_min_code      $tank_r_code %d
figure tank_r_cal_ohm       [lindex $tank_r $model_code] %.2f
figure tank_q_min           $tank_q_min %.3f
figure step_min_pct         $step_min %.4f
figure step_max_pct         $step_max %.4f
figure centre_code0_ghz     [expr {[lindex $centres 0]/1e9}] %.5f
figure centre_code15_ghz    [expr {[lindex $centres 15]/1e9}] %.5f
figure y21_ms               [expr {[::model::cabs $y21_high]*1e3}] %.4f
figure y21_phase_deg        [expr {atan2([lindex $y21_high 1], [lindex $y21_high 0])*180.0/$pi}] %.2f
figure y21_low_ms           [expr {[::model::cabs $y21_low]*1e3}] %.4f
figure y21_low_phase_deg    [expr {atan2([lindex $y21_low 1], [lindex $y21_low 0])*180.0/$pi}] %.2f
figure y21_band_spread_pct  [expr {($y21_band_max/$y21_band_min - 1.0)*100.0}] %.3f
figure y11_re_ms            [expr {[lindex $y11_high 0]*1e3}] %.4f
figure y11_low_re_ms        [expr {[lindex $y11_low 0]*1e3}] %.4f
figure y22_re_ms            [expr {[lindex $y22_high 0]*1e3}] %.5f
figure y22_low_re_ms        [expr {[lindex $y22_low 0]*1e3}] %.5f
figure y22_im_ms            [expr {[lindex $y22_high 1]*1e3}] %.5f
figure y22_low_im_ms        [expr {[lindex $y22_low 1]*1e3}] %.5f
figure centre_shift_low_pct [expr {([lindex $model_centres_low $model_code]/[lindex $model_centres $model_code] - 1.0)*100.0}] %.4f
figure g3_a_per_v3          $g3_high %.5g
figure g2_a_per_v2          $g2_high %.5g
figure g3_in_a_per_v3       $g3_in_high %.5g
figure g3_low_a_per_v3      $g3_low %.5g
figure g2_low_a_per_v2      $g2_low %.5g
figure load_c_ff            [expr {$others_c*1e15}] %.2f
figure det_tau_ns           [expr {$det_tau*1e9}] %.3f
figure det_level_0_mv       [expr {[lindex $det_out 0]*1e3}] %.3f
figure det_level_100_mv     [expr {[lindex $det_out 4]*1e3}] %.3f

# ----------------------------------------------------------------------------
# Two tones through the whole LNA, outside sign-off
# ----------------------------------------------------------------------------

if {$lna_twotone} {
    foreach mode {high low} low {0 1} suffix {"" _low} {
        run_deck lna_twotone [list @XCC@ $couple_mim @CODE@ $transistor_code @LOW@ $low \
                                  @TONE_V@ [format %.6e $tone_amplitude] \
                                  @TONE_LOW_HZ@ $tone_low @TONE_HIGH_HZ@ $tone_high \
                                  @STOP_NS@ [expr {round(($tone_first + $tone_window)*1e9) + 1}]]
        set lna_tones [table lna_twotone.txt time {pin out}]
        if {[llength [dict get $lna_tones time]] <= $last} {
            fail "lna_twotone.txt is shorter than its window"
        }
        foreach {name freq} [list low $tone_low high $tone_high im_low $im_low_hz im_high $im_high_hz] {
            set lna_$name [::model::phasor [dict get $lna_tones out] $tone_step $first $last $freq]
        }
        figure transistor_iip3${suffix}_dbm [::model::iip3_dbm $tone_amplitude $lna_low $lna_high \
                                                 $lna_im_low $lna_im_high] %.3f
    }
}

print_process_cpu
