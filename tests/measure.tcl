# ============================================================================
# measure.tcl                known-answer tests of the bench measures
# ============================================================================

package require Tcl 8.6
package require math::complexnumbers

set root       [file normalize [file join [file dirname [info script]] ..]]
set build_root [file join $root build tests]
set case_root  [file join $root tests cases]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set kit       [file join $env(PDK_ROOT) ihp-sg13g2]
set cosim_lib [file join $root build cosim dulna_cal_cosim.so]

# ============================================================================
# Conditions and fixture values
# ============================================================================

set pi         [expr {acos(-1)}]
set vdd        1.2
set temp_c     27
set kelvin     [expr {$temp_c + 273.15}]
set t_source   290.0
set z0         50.0
set carrier    2.44e9
set band_low   2.400e9
set band_high  2.4835e9

# Coupling cap_cmim w=80u l=80u at cap_typ: 1.5 fF/um2, 40 aF/um, 55 mohm
set couple_c   [expr {1.5e-15*80*80 + 40e-18*2*(80 + 80)}]
set couple_r   0.055

# Mixer load gate bias resistor, seen in shunt at out
set mixer_r    50e3

# Per-run time limits in seconds
set limit_short 300
set limit_long  900

# ============================================================================
# Complex and matrix helpers
# ============================================================================

foreach {alias command} {
    cnew  complex  cadd +  csub -  cmul *  cdiv /
    cmag  mod      conj conj  creal real  cimag imag
} {
    interp alias {} $alias {} ::math::complexnumbers::$command
}

proc creal_of {value} { cnew $value 0.0 }

proc mat_inverse {m} {
    lassign $m row1 row2
    lassign $row1 a b
    lassign $row2 c d
    set det [csub [cmul $a $d] [cmul $b $c]]
    list [list [cdiv $d $det] [cdiv [csub [cnew 0 0] $b] $det]] \
         [list [cdiv [csub [cnew 0 0] $c] $det] [cdiv $a $det]]
}

proc mat_multiply {m n} {
    set result {}
    foreach row $m {
        set out {}
        foreach col {0 1} {
            set sum [cnew 0 0]
            foreach k {0 1} {
                set sum [cadd $sum [cmul [lindex $row $k] [lindex $n $k $col]]]
            }
            lappend out $sum
        }
        lappend result $out
    }
    return $result
}

proc mat_scale_add {m scale offset} {
    # offset + scale * m, with offset times the identity
    set result {}
    foreach i {0 1} {
        set out {}
        foreach j {0 1} {
            set term [cmul [creal_of $scale] [lindex $m $i $j]]
            if {$i == $j} {
                set term [cadd $term [creal_of $offset]]
            }
            lappend out $term
        }
        lappend result $out
    }
    return $result
}

proc db20 {value} { expr {20*log10($value)} }

proc couple_impedance {f} {
    global pi couple_c couple_r
    cnew $couple_r [expr {-1.0/(2*$pi*$f*$couple_c)}]
}

# ============================================================================
# Switched tank stand-in
# ============================================================================

proc tank_params {code centre step args} {
    global pi
    set p [dict create \
        input_r     50      input_l     0       input_gm    20e-3 \
        tank_r      250     tank_l      2e-9    tank_step   $step \
        above_level 0       vbn_share   0.07    iref_share  0.03]
    set p [dict merge $p $args]
    set total [expr {1.0/((2*$pi*$centre)**2*[dict get $p tank_l])}]
    dict set p tank_c0 [expr {$total - $code*$step}]
    return $p
}

proc tank_capacitance {p code} {
    expr {[dict get $p tank_c0] + $code*[dict get $p tank_step]}
}

proc tank_gain_db {p f code} {
    global pi
    set w [expr {2*$pi*$f}]
    set g [expr {1.0/[dict get $p tank_r]}]
    set b [expr {$w*[tank_capacitance $p $code] - 1.0/($w*[dict get $p tank_l])}]
    db20 [expr {[dict get $p input_gm]/hypot($g, $b)}]
}

proc tank_centre {p code} {
    global pi
    expr {1.0/(2*$pi*sqrt([dict get $p tank_l]*[tank_capacitance $p $code]))}
}

# First code with the most gain, as a strict comparison keeps it
proc tank_best_code {p f} {
    set best -1
    set best_gain -1e9
    for {set code 0} {$code < 16} {incr code} {
        set gain [tank_gain_db $p $f $code]
        if {$gain > $best_gain} {
            set best $code
            set best_gain $gain
        }
    }
    return $best
}

# ============================================================================
# Expected figures
# ============================================================================
# Each item: figure expected tolerance ?expression?. A tolerance ending in %
# is relative to the expected value.

proc expect_ac {p} {
    global carrier
    set code [tank_best_code $p $carrier]
    set fc   [tank_centre $p $code]
    set fc0  [tank_centre $p 0]
    set fc15 [tank_centre $p 15]
    list \
        [list code          $code                                 0] \
        [list gain_db       [tank_gain_db $p $carrier $code]     0.02] \
        [list fc_ghz        [expr {$fc/1e9}]                      0.1%] \
        [list fc0_ghz       [expr {$fc0/1e9}]                     0.1%] \
        [list fc15_ghz      [expr {$fc15/1e9}]                    0.1%] \
        [list tune_up_pct   [expr {($fc0/$carrier - 1)*100}]      0.1] \
        [list tune_down_pct [expr {(1 - $fc15/$carrier)*100}]     0.1] \
        [list vbn_residual  [dict get $p vbn_share]               1%] \
        [list iref_residual [dict get $p iref_share]              1%]
}

# Band edges and the peak, if it lies in the band
proc expect_ripple {p} {
    global carrier band_low band_high
    set code [tank_best_code $p $carrier]
    set fc   [tank_centre $p $code]
    set points [list $band_low $band_high]
    if {$fc > $band_low && $fc < $band_high} {
        lappend points $fc
    }
    set gains {}
    foreach f $points {
        lappend gains [tank_gain_db $p $f $code]
    }
    set ripple [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    list [list ripple_db $ripple 0.02]
}

# Worst reflection over the deck's 85 points, at the port behind 50 ohm
proc expect_s11 {p} {
    global pi z0 carrier band_low band_high
    set worst -1e9
    for {set i 0} {$i < 85} {incr i} {
        set f [expr {$band_low + $i*($band_high - $band_low)/84.0}]
        set zin [cnew [dict get $p input_r] [expr {2*$pi*$f*[dict get $p input_l]}]]
        set z [cadd $zin [couple_impedance $f]]
        set gamma [cdiv [csub $z [creal_of $z0]] [cadd $z [creal_of $z0]]]
        set worst [expr {max($worst, [db20 [cmag $gamma]])}]
    }
    list \
        [list code   [tank_best_code $p $carrier] 0] \
        [list s11_db $worst                       0.02]
}

# Source at 290 K; coupling resistance and the input resistor at the circuit
# temperature, the latter seen through the source and coupling impedance
proc expect_noise {p} {
    global carrier kelvin t_source z0 couple_r
    set rin   [dict get $p input_r]
    set ratio [expr {$kelvin/$t_source}]
    set zs    [cadd [creal_of $z0] [couple_impedance $carrier]]
    set f [expr {1 + $ratio*$couple_r/$z0}]
    if {[dict get $p input_noisy]} {
        set f [expr {$f + $ratio*[cmag $zs]**2/($rin*$z0)}]
    }
    list [list nf_db [expr {10*log10($f)}] 0.02]
}

proc twoport_admittance {p code} {
    global mixer_r
    set g1  [expr {1.0/[dict get $p port1_r]}]
    set g2  [expr {1.0/[dict get $p port2_r] + 1.0/$mixer_r}]
    set gf  [expr {1.0/[dict get $p feedback_r]}]
    set gm  [dict get $p forward_gm]
    set bit3 [expr {$code >= 8}]
    if {[dict get $p shunt_sense] > 0 ? $bit3 : !$bit3} {
        set g2 [expr {$g2 + 1.0/[dict get $p shunt_r]}]
    }
    list [list [creal_of [expr {$g1 + $gf}]] [creal_of [expr {-$gf}]]] \
         [list [creal_of [expr {$gm - $gf}]] [creal_of [expr {$g2 + $gf}]]]
}

# Ports at p1 (before the coupling capacitor) and at out, S in 50 ohm
proc expect_stab {p} {
    global z0
    set k_min  1e9
    set mu_min 1e9
    for {set code 0} {$code < 16} {incr code} {
        set z_dut [mat_inverse [twoport_admittance $p $code]]
        for {set i 0} {$i <= 100} {incr i} {
            set f [expr {1e8*10**($i/50.0)}]
            set z $z_dut
            lset z 0 0 [cadd [lindex $z 0 0] [couple_impedance $f]]
            set y [mat_inverse $z]
            lassign [lindex $y 0] y11 y12
            lassign [lindex $y 1] y21 y22
            set loop [cmul $y12 $y21]
            set k [expr {(2*[creal $y11]*[creal $y22] - [creal $loop])/[cmag $loop]}]
            set s [mat_multiply [mat_scale_add $y [expr {-$z0}] 1] \
                                [mat_inverse [mat_scale_add $y $z0 1]]]
            lassign [lindex $s 0] s11 s12
            lassign [lindex $s 1] s21 s22
            set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
            set mu [expr {(1 - [cmag $s11]**2)/([cmag [csub $s22 [cmul $delta [conj $s11]]]] \
                                                  + [cmag [cmul $s12 $s21]])}]
            set k_min  [expr {min($k_min, $k)}]
            set mu_min [expr {min($mu_min, $mu)}]
        }
    }
    list [list k_min $k_min 1%] [list mu_min $mu_min 1%]
}

# The bench judges M1 against 43 times the reference (its effective ratio)
# and against 50 (its finger ratio). The fixture's reference is 50 uA through
# a 1:1 PMOS mirror.
proc expect_bias {p} {
    global vdd
    set gain [dict get $p mirror_gain]
    set load [dict get $p iref_r]
    list \
        [list mirror_error_pct       [expr {($gain/43.0 - 1)*100}]  0.05] \
        [list finger_ratio_error_pct [expr {($gain/50.0 - 1)*100}]  0.05] \
        [list vds_m1                 [dict get $p head_v]           1e-4] \
        [list i_ref_ua               50.0                           5%] \
        [list iref_law               0     5e-4  "\$v_iref - $load*\$i_ref_ua*1e-6"] \
        [list supply_sum             $vdd  1e-4  {$v_iref + $v_ref_source}] \
        [list id_m1_law              0     1e-3  "\$id_m1_ma - $gain*\$i_ref_ua/1000"]
}

# The transient gain carries the trapezoidal rule's frequency warping at the
# bench's 14 ps step (about 0.4%), worth about 0.15 dB on a code 1% off centre.
proc expect_cal {p final} {
    global carrier
    set fc [tank_centre $p $final]
    set f7 [tank_centre $p 7]
    list \
        [list code         $final                                    0] \
        [list cal_time_ns  1015.3                                    1] \
        [list gain_db      [tank_gain_db $p $carrier $final]         0.3] \
        [list fc_ghz       [expr {$fc/1e9}]                          0.1%] \
        [list fc_error_pct [expr {abs($fc/$carrier - 1)*100}]        0.1] \
        [list spread_pct   [expr {abs($f7/$carrier - 1)*100}]        0.1]
}

# ============================================================================
# Run and case tables
# ============================================================================

set run_table  [dict create]
set case_table [dict create]
set case_order {}

proc spice_run {label bench standin params args} {
    global run_table
    set entry [dict create bench $bench standin $standin params $params edits {} long 0]
    dict set run_table $label [dict merge $entry $args]
}

proc spice_case {name runs items args} {
    global case_table case_order
    set entry [dict create kind spice runs $runs items $items fails 0 reason {}]
    dict set case_table $name [dict merge $entry $args]
    lappend case_order $name
}

proc script_case {name command exit_status stdout_pattern args} {
    global case_table case_order
    set entry [dict create kind script command $command exit $exit_status \
                          stdout $stdout_pattern env {}]
    dict set case_table $name [dict merge $entry $args]
    lappend case_order $name
}

# ----------------------------------------------------------------------------
# ac: best code, gain, centres and ripple
# ----------------------------------------------------------------------------

set ac5  [tank_params 5  $carrier 60e-15]
set ac11 [tank_params 11 $carrier 60e-15]
spice_run  ac_code5  ac standin_tank.spice $ac5
spice_run  ac_code11 ac standin_tank.spice $ac11
spice_case ac_code5         ac_code5  [expect_ac $ac5]
spice_case ac_code11        ac_code11 [expect_ac $ac11]
spice_case ac_ripple_code5  ac_code5  [expect_ripple $ac5]
spice_case ac_ripple_code11 ac_code11 [expect_ripple $ac11]

# Faulty inputs: each must be reported
spice_run  ac_open_out ac standin_open_out.spice {}
spice_case ac_open_out ac_open_out [expect_ac $ac5] fails 1

spice_run  ac_missing_figure ac standin_tank.spice $ac5 \
    edits [list {^echo "fc_ghz = } {}]
spice_case ac_missing_figure ac_missing_figure [expect_ac $ac5] \
    fails 1 reason {^fc_ghz missing}

spice_run  ac_garbled_standin ac standin_garbled.spice {}
spice_case ac_garbled_standin ac_garbled_standin [expect_ac $ac5] \
    fails 1 reason {ngspice}

spice_run  s11_garbled_number s11 standin_tank.spice [tank_params 5 $carrier 60e-15] \
    edits [list {^echo "code = \$&best_code"} {echo "code = $\&best_code steps"}]
spice_case s11_garbled_number s11_garbled_number \
    [expect_s11 [tank_params 5 $carrier 60e-15]] fails 1 reason {^code unreadable}

# ----------------------------------------------------------------------------
# s11: worst point at either band edge
# ----------------------------------------------------------------------------

foreach {name code input_r input_l} {
    s11_100ohm    9   100  0
    s11_series_l  5   50   3e-9
    s11_matched   11  50   0
} {
    set p [tank_params $code $carrier 60e-15 input_r $input_r input_l $input_l]
    spice_run  $name s11 standin_tank.spice $p
    spice_case $name $name [expect_s11 $p]
}

# ----------------------------------------------------------------------------
# noise: source at 290 K against a resistor at 300.15 K
# ----------------------------------------------------------------------------

foreach {name noisy} {noise_noisy 1 noise_noiseless 0} {
    set p [dict create input_r 50 input_noisy $noisy output_gain 2]
    spice_run  $name noise standin_noise.spice $p
    spice_case $name $name [expect_noise $p]
}

# ----------------------------------------------------------------------------
# stab: worst code low in one case, high in the other
# ----------------------------------------------------------------------------

# The second network is five times lower in impedance, so that the mixer's
# gate capacitance, absent from the expected values, moves mu by well under 1%
# at 10 GHz.
foreach {name sense scale feedback} {stab_worst_low 1 1 500 stab_worst_high -1 5 400} {
    set p [dict create port1_r [expr {50.0/$scale}] port2_r [expr {100.0/$scale}] \
                       feedback_r [expr {double($feedback)/$scale}] \
                       forward_gm [expr {0.1*$scale}] \
                       shunt_r [expr {200.0/$scale}] shunt_sense $sense]
    spice_run  $name stab standin_twoport.spice $p
    spice_case $name $name [expect_stab $p]
}

# ----------------------------------------------------------------------------
# bias: mirror error of either sign
# ----------------------------------------------------------------------------

foreach {name ratio} {bias_plus5 1.05 bias_minus5 0.95} {
    set p [dict create iref_r 10e3 mirror_gain [expr {43*$ratio}] choke_r 15.33 head_v 0.2]
    spice_run  $name bias standin_mirror.spice $p
    spice_case $name $name [expect_bias $p]
}

# ----------------------------------------------------------------------------
# power: a 1 mA load on top of the fixture's own share
# ----------------------------------------------------------------------------

spice_run  power_open power standin_supply.spice {supply_r 0}
spice_run  power_load power standin_supply.spice {supply_r 1200}

# Open stand-in: the reference's 50 uA leg at 1.2 V and the idle logic
spice_case power_open power_open \
    [list [list power_mw 0.061 0.002]]
spice_case power_step {power_open power_load} \
    [list [list power_step 1.2 1% {${power_load.power_mw} - ${power_open.power_mw}}]]

# ----------------------------------------------------------------------------
# cal: every code kept, or code 0 alone
# ----------------------------------------------------------------------------

set cal_high [tank_params 15 [expr {0.99*$carrier}] 40e-15 above_level $vdd]
set cal_low  [tank_params 0  [expr {1.01*$carrier}] 50e-15 above_level 0]
set cpu_script [file join $root benches cpu_seconds.tcl]
spice_run  cal_above_high cal standin_tank.spice $cal_high long 1 post $cpu_script
spice_run  cal_above_low  cal standin_tank.spice $cal_low  long 1
spice_case cal_above_high cal_above_high [expect_cal $cal_high 15]
spice_case cal_above_low  cal_above_low  [expect_cal $cal_low 0]

spice_case cal_cpu_seconds cal_above_high [list [list cpu_ratio 1 0.5 {$cpu_s/$wall_s}]]

# ----------------------------------------------------------------------------
# cpu_seconds.tcl
# ----------------------------------------------------------------------------

script_case cpu_last_of_two [list tclsh $cpu_script [file join $case_root cpu_two_times.log]] \
    0 {^cpu_s = 87\.25$}
script_case cpu_signoff_dir [list tclsh $cpu_script] \
    0 {^cpu_s = 87\.25$} env [list SIGNOFF_DIR [file join $build_root cpu_signoff_dir]] \
    setup cpu_signoff_dir
script_case cpu_no_time [list tclsh $cpu_script [file join $case_root cpu_no_time.log]] \
    nonzero {^$}
script_case cpu_garbled [list tclsh $cpu_script [file join $case_root cpu_garbled.log]] \
    nonzero {^$}
script_case cpu_negative [list tclsh $cpu_script [file join $case_root cpu_negative.log]] \
    nonzero {^$}
script_case cpu_missing_file [list tclsh $cpu_script [file join $build_root cpu_missing run.log]] \
    nonzero {^$}

# ----------------------------------------------------------------------------
# y21: the input stage alone
# ----------------------------------------------------------------------------
# y21 = gm - j w Cfb and y11 = 1/Rin + j w (Cin + Cfb), with the tank port
# held at a supply

proc expect_y21 {p} {
    global pi carrier
    set w [expr {2*$pi*$carrier}]
    set gm [dict get $p forward_gm]
    set cf [dict get $p feedback_c]
    set y21_re [expr {$gm*1000}]
    set y21_im [expr {-$w*$cf*1000}]
    list \
        [list y21_ms    [expr {hypot($y21_re, $y21_im)}]                        0.2%] \
        [list y21_re_ms $y21_re                                                 0.2%] \
        [list y21_im_ms $y21_im                                                 0.5%] \
        [list y11_re_ms [expr {1000.0/[dict get $p input_r]}]                   0.2%] \
        [list y11_im_ms [expr {$w*($cf + [dict get $p input_c])*1000}]         0.5%] \
        [list itank_ma  [expr {[dict get $p bias_i]*1000}]                      0.2%]
}

set y21_a [dict create forward_gm 25e-3 feedback_c 0.2e-12 input_r 40 input_c 0.5e-12 bias_i 2e-3]
set y21_b [dict create forward_gm 15e-3 feedback_c 1e-18   input_r 80 input_c 1e-12   bias_i 1e-3]
spice_run  y21_a y21 {} $y21_a cell_standin standin_input.spice
spice_run  y21_b y21 {} $y21_b cell_standin standin_input.spice
spice_case y21_a y21_a [expect_y21 $y21_a]
spice_case y21_b y21_b [expect_y21 $y21_b]

spice_run  y21_garbled y21 {} $y21_a cell_standin standin_garbled.spice
spice_case y21_garbled y21_garbled [expect_y21 $y21_a] fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# bank_step: the bank with the tank coil
# ----------------------------------------------------------------------------
# The coil is the model's 2 nH with 2.555 ohm in series. Each on bit is its
# capacitor in series with the switch resistance.

set coil_l 2e-9
set coil_r 2.555

proc bank_admittance {p code f} {
    global pi
    set w [expr {2*$pi*$f}]
    set y [cnew 0 [expr {$w*[dict get $p bank_c0]}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set c [expr {(1 << $bit)*[dict get $p bank_step]}]
            set z [cnew [dict get $p bank_ron] [expr {-1.0/($w*$c)}]]
            set y [cadd $y [cdiv [cnew 1 0] $z]]
        }
    }
    return $y
}

proc tank_impedance {p code f} {
    global pi coil_l coil_r
    set coil [cnew $coil_r [expr {2*$pi*$f*$coil_l}]]
    cmag [cdiv [cnew 1 0] [cadd [bank_admittance $p $code $f] [cdiv [cnew 1 0] $coil]]]
}

# Golden-section search for the peak of |Z| between 1.6 and 3.4 GHz
proc tank_peak {p code} {
    set low 1.6e9
    set high 3.4e9
    set ratio [expr {(sqrt(5) - 1)/2}]
    while {$high - $low > 1e3} {
        set a [expr {$high - $ratio*($high - $low)}]
        set b [expr {$low + $ratio*($high - $low)}]
        if {[tank_impedance $p $code $a] > [tank_impedance $p $code $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set f [expr {($low + $high)/2}]
    list $f [tank_impedance $p $code $f]
}

proc expect_bank {p} {
    global pi carrier
    set w [expr {2*$pi*$carrier}]
    set items {}
    foreach code {0 7 8 15} {
        set peak_$code [tank_peak $p $code]
        set y [bank_admittance $p $code $carrier]
        lappend items [list c${code}_ff [expr {[cimag $y]/$w*1e15}] 0.2%]
    }
    set y7 [bank_admittance $p 7 $carrier]
    set fc7 [lindex $peak_7 0]
    set fc8 [lindex $peak_8 0]
    lappend items \
        [list fc7_ghz    [expr {$fc7/1e9}]                         0.02%] \
        [list fc8_ghz    [expr {$fc8/1e9}]                         0.02%] \
        [list fc0_ghz    [expr {[lindex $peak_0 0]/1e9}]           0.02%] \
        [list fc15_ghz   [expr {[lindex $peak_15 0]/1e9}]          0.02%] \
        [list step_pct   [expr {($fc7/$fc8 - 1)*100}]              0.01] \
        [list rtank7_ohm [lindex $peak_7 1]                        0.5%] \
        [list q7         [expr {[cimag $y7]/[creal $y7]}]          0.5%]
    return $items
}

set bank_a [dict create bank_c0 1.4e-12 bank_step 50e-15 bank_ron 1.0]
set bank_b [dict create bank_c0 1.2e-12 bank_step 25e-15 bank_ron 2.0]
spice_run  bank_a bank_step {} $bank_a cell_standin standin_bank.spice
spice_run  bank_b bank_step {} $bank_b cell_standin standin_bank.spice
spice_case bank_a bank_a [expect_bank $bank_a]
spice_case bank_b bank_b [expect_bank $bank_b]

spice_run  bank_garbled bank_step {} $bank_a cell_standin standin_garbled.spice
spice_case bank_garbled bank_garbled [expect_bank $bank_a] fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# detloop: wake-up time and loop overshoot
# ----------------------------------------------------------------------------
# A first-order wake-up settles within 0.1 mV after tau ln(final/0.1 mV); the
# bench counts whole RF periods, so the answer is good to about half a
# period. A second-order loop overshoots a step by exp(-pi z/sqrt(1 - z^2)).

proc expect_detloop {p} {
    global pi
    set zeta [dict get $p det_zeta]
    set overshoot [expr {100*exp(-$pi*$zeta/sqrt(1 - $zeta**2))}]
    set settle [expr {[dict get $p det_tau]*log([dict get $p det_final]/100e-6)/1e-9}]
    set step [expr {[dict get $p bias_gain]*2.0}]
    list \
        [list startup_ns         $settle                               0.5] \
        [list vdet_final_mv      [expr {[dict get $p det_final]*1000}] 0.01] \
        [list overshoot_up_pct   $overshoot                            0.5] \
        [list overshoot_down_pct $overshoot                            0.5] \
        [list bias_step_up_mv    $step                                 1%] \
        [list bias_step_down_mv  [expr {-$step}]                       1%]
}

set loop_a [dict create det_final 0.4 det_tau 10e-9 det_zeta 0.5 bias_gain -1.5 loop_l 10.132e-6]
set loop_b [dict create det_final 0.3 det_tau 5e-9  det_zeta 0.3 bias_gain 2.0  loop_l 10.132e-6]
spice_run  detloop_a detloop {} $loop_a cell_standin standin_detloop.spice
spice_run  detloop_b detloop {} $loop_b cell_standin standin_detloop.spice
spice_case detloop_a detloop_a [expect_detloop $loop_a]
spice_case detloop_b detloop_b [expect_detloop $loop_b]

spice_run  detloop_garbled detloop {} $loop_a cell_standin standin_garbled.spice
spice_case detloop_garbled detloop_garbled [expect_detloop $loop_a] fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# compare: decisions under the logic
# ----------------------------------------------------------------------------
# With no offset every 3 mV step up is kept and every one down rejected. A
# comparator that needs 4 mV keeps none of the three steps up; one that
# keeps levels 4 mV below the held one keeps all three steps down.

proc expect_compare {p up down} {
    list \
        [list above_up      $up                                         0] \
        [list above_down    $down                                       0] \
        [list held_error_mv [expr {[dict get $p hold_pedestal]*1000}]   0.02]
}

set compare_a [dict create cmp_offset 0      hold_pedestal 0.5e-3]
set compare_b [dict create cmp_offset 4e-3   hold_pedestal -0.3e-3]
set compare_c [dict create cmp_offset -4e-3  hold_pedestal 0.3e-3]
foreach {name params up down} [list \
        compare_a $compare_a 1 0 \
        compare_b $compare_b 0 0 \
        compare_c $compare_c 1 3] {
    spice_run  $name compare {} $params cell_standin standin_compare.spice
    spice_case $name $name [expect_compare $params $up $down]
}

spice_run  compare_garbled compare {} $compare_a cell_standin standin_garbled.spice
spice_case compare_garbled compare_garbled [expect_compare $compare_a 1 0] fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# detpath: levels, hold node and decisions under the logic
# ----------------------------------------------------------------------------
# The stand-in's level for a tank amplitude A is offset + k A^2/2, with a
# ripple of k A^2 |H(2w)| peak to peak through its three filters. The bench
# reads this small ripple about a tenth high, which its tolerance allows.
# The held level is the kept level plus the pedestal, and moves by the
# coupling share of vdet while held. With a positive pedestal code 3 (equal
# to code 2) is rejected, with a negative one it is kept.

proc detpath_level {p amplitude} {
    expr {[dict get $p det_offset] + [dict get $p det_k]*$amplitude**2/2.0}
}

proc expect_detpath {p} {
    global pi carrier vdd
    set l60 [detpath_level $p 0.060]
    set l63 [detpath_level $p 0.063]
    set c   [dict get $p hold_coupling]
    set ped [dict get $p hold_pedestal]
    set w2  [expr {2*2*$pi*$carrier*[dict get $p det_tau]}]
    set ripple [expr {[dict get $p det_k]*0.063**2/(1 + $w2**2)**1.5*1000}]
    set decision [expr {($l63 - $l60)*1000}]
    set amp_step [expr {0.06*(1 + 0.05*3/$decision)}]
    set step [expr {[detpath_level $p $amp_step] - $l60}]
    set current [expr {[dict get $p det_current]*1e6}]
    list \
        [list code0_sample_mv     [expr {$ped*1000}]                      0.01] \
        [list decision_mv         $decision                               0.5%] \
        [list vdet_minus_vbest_mv [expr {-$ped*1000}]                     0.01] \
        [list coupling_fall       $c                                      1%] \
        [list coupling_rise       $c                                      1%] \
        [list settle_down_mv      0                                       0.002] \
        [list settle_mv           0                                       0.002] \
        [list ripple_mv           $ripple                                 25%] \
        [list cal_ua              $current                                0.5%] \
        [list idle_ua             $current                                0.5%] \
        [list code                [expr {$ped > 0 ? 2 : 3}]               0] \
        [list step_up_mv          [expr {((1 - $c)*$step - $ped)*1000}]   0.01] \
        [list step_down_mv        [expr {(-(1 - $c)*$step - $ped)*1000}]  0.01] \
        [list above_up            1                                       0] \
        [list above_down          0                                       0]
}

set detpath_a [dict create det_offset 0.1 det_k 20 det_tau 0.6e-9 det_current 100e-6 \
                   hold_coupling 0.1 hold_pedestal 0.2e-3]
set detpath_b [dict create det_offset 0.2 det_k 10 det_tau 0.6e-9 det_current 50e-6 \
                   hold_coupling 0.05 hold_pedestal -0.3e-3]
spice_run  detpath_a detpath {} $detpath_a cell_standin standin_detpath.spice long 1
spice_run  detpath_b detpath {} $detpath_b cell_standin standin_detpath.spice long 1
spice_case detpath_a detpath_a [expect_detpath $detpath_a]
spice_case detpath_b detpath_b [expect_detpath $detpath_b]

spice_run  detpath_garbled detpath {} $detpath_a cell_standin standin_garbled.spice
spice_case detpath_garbled detpath_garbled [expect_detpath $detpath_a] fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# conditions.tcl and make sim
# ----------------------------------------------------------------------------

set conditions [file join $root scripts conditions.tcl]
foreach {name arguments exit_status pattern} {
    conditions_tt         {tt 1.2 27}     0        {^--corner tt --at vdd=1\.2 --at temp=27$}
    conditions_ss_hot     {ss 1.08 105}   0        {^--corner ss_hot --at vdd=1\.08 --at temp=105$}
    conditions_defaults   {tt {} {}}      0        {^--corner tt$}
    conditions_nokit      {nokit 1.2 27}  nonzero  {^$}
    conditions_vdd_high   {tt 1.5 27}     nonzero  {^$}
    conditions_vdd_text   {tt abc 27}     nonzero  {^$}
    conditions_temp_high  {tt 1.2 200}    nonzero  {^$}
    conditions_arguments  {tt 1.2}        nonzero  {^$}
} {
    script_case $name [list tclsh $conditions {*}$arguments] $exit_status $pattern
}

# SIGNOFF=echo shows what make would run, and runs nothing. -o layout keeps
# the layout build out of the output.
script_case make_sim_ss_hot \
    [list make -s --no-print-directory -o layout -C $root sim CORNER=ss VDD=1.08 TEMP=105 SIGNOFF=echo] \
    0 {^sim signoff/dulna\.toml ac s11 stab noise --corner ss_hot --at vdd=1\.08 --at temp=105 -j 4 --out build/sim$}
script_case make_sim_nokit \
    [list make -s --no-print-directory -o layout -C $root sim CORNER=nokit SIGNOFF=echo] \
    nonzero {^$}

# ============================================================================
# Deck building
# ============================================================================

proc header_lines {params} {
    global kit root temp_c vdd
    set models [file join $kit libs.tech ngspice models]
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp $temp_c" \
        ".param vdd=$vdd" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        ".include [file join $root models inductors.spice]"]
    dict for {name value} $params {
        lappend lines [format ".param %s=%.12g" $name $value]
    }
    return $lines
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Returns the deck path, or raises an error that names the problem
proc build_deck {label} {
    global run_table root build_root case_root kit
    set entry [dict get $run_table $label]
    set dir  [file join $build_root $label]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $kit libs.tech ngspice .spiceinit] $dir

    set lines [split [read_text [file join $root benches [dict get $entry bench].sp]] \n]
    set out [list [lindex $lines 0] {*}[header_lines [dict get $entry params]]]

    # The start-up circuit shared by cal and the datasheet trace is read in
    # place, so that its include of the top can be swapped below
    set expanded {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/benches/cal_circuit\.inc\s*$} $line]} {
            lappend expanded {*}[split [read_text [file join $root benches cal_circuit.inc]] \n]
        } else {
            lappend expanded $line
        }
    }
    set lines $expanded

    # A bench that instantiates one cell by name gets its stand-in included
    # here, as signoff supplies the cell; the others swap the whole circuit.
    set includes 1
    if {[dict exists $entry cell_standin]} {
        lappend out ".include [file join $case_root [dict get $entry cell_standin]]"
        set includes 0
    }
    set swapped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/cells/dulna_analog\.spice\s*$} $line]} {
            set line ".include [file join $case_root [dict get $entry standin]]"
            incr swapped
        } elseif {[regexp {^\.include\s+\$ROOT/benches/cal_digital\.inc\s*$} $line]} {
            set text [read_text [file join $root benches cal_digital.inc]]
            write_text [file join $dir cal_digital.inc] [string map [list {$ROOT} $root] $text]
            set line ".include [file join $dir cal_digital.inc]"
        }
        foreach {pattern replacement} [dict get $entry edits] {
            if {[regexp $pattern $line]} {
                if {$replacement eq ""} {
                    set line {}
                } else {
                    regsub $pattern $line $replacement line
                }
            }
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    if {$swapped != $includes} {
        error "deck has $swapped includes of cells/dulna_analog.spice, not $includes"
    }
    set deck [file join $dir deck.sp]
    write_text $deck [join $out \n]
    return $deck
}

# ============================================================================
# Log reading
# ============================================================================

set error_pattern {(?i)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc read_log {text exit_status} {
    global error_pattern number_pattern
    set problems {}
    set figures  [dict create]
    set garbled  [dict create]
    if {$exit_status != 0} {
        lappend problems "ngspice exit status $exit_status"
    }
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
        # echo prints "name = value", meas pads the name and may add at=, from=
        # or to= after the value
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s(.*)$} $line -> name value]} {
            regsub {(\s+(at|from|to)=\s*\S+)+\s*$} $value {} value
            set value [string trim $value]
            if {[regexp $number_pattern $value]} {
                dict set figures $name $value
                dict unset garbled $name
            } else {
                dict set garbled $name $value
                dict unset figures $name
            }
        }
    }
    dict create problems $problems figures $figures garbled $garbled
}

# ============================================================================
# Scheduler
# ============================================================================

set run_results [dict create]
set run_queue   {}
set running     0
set max_jobs    3
set reported    [dict create]
set failures    0

proc launch {label} {
    global run_table build_root root cosim_lib running limit_short limit_long
    set entry [dict get $run_table $label]
    if {[dict get $entry bench] in {cal power} && ![file exists $cosim_lib]} {
        finish_run $label "" 1 [list "no [file tail $cosim_lib]; run make cosim first"]
        return
    }
    if {[catch {build_deck $label} deck]} {
        finish_run $label "" 1 [list "deck not built: $deck"]
        return
    }
    set here [pwd]
    cd [file dirname $deck]
    set channel [open |[list ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0 -translation auto
    incr running
    set limit [expr {[dict get $entry long] ? $limit_long : $limit_short}]
    set timer [after [expr {$limit*1000}] [list overtime $label $channel]]
    fileevent $channel readable [list collect $label $channel $timer [clock milliseconds]]
    upvar #0 log_$label log
    set log ""
}

proc overtime {label channel} {
    upvar #0 log_$label log
    append log "\nError: run stopped after its time limit\n"
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
}

proc collect {label channel timer started} {
    global running
    upvar #0 log_$label log
    append log [read $channel]
    if {![eof $channel]} {
        return
    }
    after cancel $timer
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr running -1
    set seconds [expr {([clock milliseconds] - $started)/1000.0}]
    finish_run $label $log $status {} $seconds
    unset log
    schedule
}

proc finish_run {label log status problems {seconds 0}} {
    global run_results build_root run_table
    set dir [file join $build_root $label]
    file mkdir $dir
    write_text [file join $dir run.log] $log
    set result [read_log $log $status]
    dict lappend result problems {*}$problems
    dict set result seconds $seconds
    dict set result figures wall_s $seconds

    # A post script reads the run's folder and prints more figures, as in sign-off
    set entry [dict get $run_table $label]
    if {[dict exists $entry post] && $log ne ""} {
        set command [list env SIGNOFF_DIR=$dir tclsh [dict get $entry post]]
        if {[catch {exec {*}$command 2>@1} text]} {
            dict lappend result problems "post: [lindex [split $text \n] 0]"
        } else {
            dict set result figures [dict merge [dict get $result figures] \
                                                [dict get [read_log $text 0] figures]]
        }
    }
    dict set run_results $label $result
    report_ready
}

proc schedule {} {
    global run_queue running max_jobs
    while {$running < $max_jobs && [llength $run_queue] > 0} {
        set run_queue [lassign $run_queue label]
        launch $label
    }
}

# ============================================================================
# Case evaluation
# ============================================================================

proc within {measured expected tolerance} {
    if {[string match *% $tolerance]} {
        set tolerance [expr {abs($expected)*[string trimright $tolerance %]/100.0}]
    }
    expr {abs($measured - $expected) <= $tolerance + 1e-12}
}

proc evaluate_expression {__expression __figures} {
    dict for {__name __value} $__figures {
        set $__name $__value
    }
    expr $__expression
}

proc evaluate_spice {name entry} {
    global run_results
    set problems {}
    set figures  [dict create]
    set garbled  [dict create]
    set seconds  0
    set first    1
    foreach label [dict get $entry runs] {
        set result [dict get $run_results $label]
        lappend problems {*}[dict get $result problems]
        set seconds [expr {max($seconds, [dict get $result seconds])}]
        foreach kind {figures garbled} {
            dict for {figure value} [dict get $result $kind] {
                dict set $kind $label.$figure $value
                if {$first} {
                    dict set $kind $figure $value
                }
            }
        }
        set first 0
    }

    set shown {}
    foreach item [dict get $entry items] {
        lassign $item figure expected tolerance expression
        if {$expression eq ""} {
            if {[dict exists $garbled $figure]} {
                lappend problems "$figure unreadable: '[dict get $garbled $figure]'"
                continue
            }
            if {![dict exists $figures $figure]} {
                lappend problems "$figure missing"
                continue
            }
            set measured [dict get $figures $figure]
        } elseif {[catch {evaluate_expression $expression $figures} measured]} {
            lappend problems "$figure not computed: $measured"
            continue
        }
        set text [format "%s=%.6g/%.6g" $figure $measured $expected]
        if {![within $measured $expected $tolerance]} {
            lappend problems [format "%s=%.6g expected %.6g +- %s" \
                                  $figure $measured $expected $tolerance]
        }
        lappend shown $text
    }

    set timing [format "(%.0f s)" $seconds]
    if {[dict get $entry fails]} {
        set reason [dict get $entry reason]
        set matched [expr {$reason eq "" && [llength $problems] > 0}]
        foreach problem $problems {
            if {$reason ne "" && [regexp $reason $problem]} {
                set matched 1
            }
        }
        if {$matched} {
            return [list 1 "reported: [lindex $problems 0] $timing"]
        }
        if {[llength $problems] == 0} {
            return [list 0 "faulty input passed unnoticed: [join $shown] $timing"]
        }
        return [list 0 "reported for another reason: [lindex $problems 0] $timing"]
    }
    if {[llength $problems] == 0} {
        return [list 1 "[join $shown] $timing"]
    }
    return [list 0 "[join [condense $problems] {; }] $timing"]
}

# First ngspice message and a count of the rest, as one error brings others
proc condense {problems} {
    set messages [lsearch -all -inline -glob $problems {ngspice: *}]
    set others   [lsearch -all -inline -not -glob $problems {ngspice: *}]
    if {[llength $messages] > 1} {
        set messages [list "[lindex $messages 0] (and [expr {[llength $messages] - 1}] more)"]
    }
    concat $messages $others
}

proc evaluate_script {name entry} {
    global build_root case_root
    if {[dict exists $entry setup] && [dict get $entry setup] eq "cpu_signoff_dir"} {
        set dir [file join $build_root cpu_signoff_dir]
        file delete -force $dir
        file mkdir $dir
        file copy [file join $case_root cpu_two_times.log] [file join $dir run.log]
    }
    # The outer make's flags would reach a nested make
    set prefix [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL]
    foreach {key value} [dict get $entry env] {
        lappend prefix $key=$value
    }
    set stderr_file [file join $build_root $name.stderr]
    set failed [catch {exec {*}$prefix {*}[dict get $entry command] 2> $stderr_file} stdout options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $stdout {} stdout
        } else {
            set stdout ""
            set status "not run: [lindex [split [dict get $options -errorinfo] \n] 0]"
        }
    }
    set stderr_text [string trim [read_text $stderr_file]]
    set problems {}
    if {[dict get $entry exit] eq "nonzero"} {
        if {$status eq "0"} {
            lappend problems "exit 0, expected non-zero"
        } elseif {![string is integer -strict $status]} {
            lappend problems $status
        }
    } elseif {$status ne [dict get $entry exit]} {
        lappend problems "exit $status, expected [dict get $entry exit]"
    }
    if {![regexp [dict get $entry stdout] $stdout]} {
        lappend problems "stdout '[string map {\n { | }} $stdout]'"
    }
    if {[llength $problems] == 0} {
        set shown [expr {$stdout ne "" ? [lindex [split $stdout \n] 0] : $stderr_text}]
        return [list 1 "exit $status: [lindex [split $shown \n] 0]"]
    }
    return [list 0 "[join $problems {; }]; stderr '[lindex [split $stderr_text \n] 0]'"]
}

proc report {name outcome} {
    global reported failures
    lassign $outcome passed detail
    dict set reported $name 1
    if {!$passed} {
        incr failures
    }
    puts "[expr {$passed ? {PASS} : {FAIL}}] $name $detail"
    flush stdout
}

proc report_ready {} {
    global selected case_table run_results reported
    foreach name $selected {
        if {[dict exists $reported $name]} {
            continue
        }
        set entry [dict get $case_table $name]
        if {[dict get $entry kind] ne "spice"} {
            continue
        }
        set ready 1
        foreach label [dict get $entry runs] {
            if {![dict exists $run_results $label]} {
                set ready 0
            }
        }
        if {$ready} {
            report $name [evaluate_spice $name $entry]
        }
    }
}

# ============================================================================
# Main
# ============================================================================

set patterns {}
set list_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        -jobs {
            set max_jobs [lindex $argv [incr i]]
            if {![string is integer -strict $max_jobs] || $max_jobs < 1 || $max_jobs > 3} {
                puts stderr "error: -jobs takes 1 to 3"
                exit 2
            }
        }
        -list   { set list_only 1 }
        default { lappend patterns $argument }
    }
}
if {[llength $patterns] == 0} {
    set patterns *
}

set selected {}
foreach name $case_order {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            lappend selected $name
            break
        }
    }
}
if {[llength $selected] == 0} {
    puts stderr "error: no case matches $patterns"
    exit 2
}
if {$list_only} {
    puts [join $selected \n]
    exit 0
}

file mkdir $build_root

# Long runs first, as they set the length of the whole run
set wanted {}
foreach name $selected {
    set entry [dict get $case_table $name]
    if {[dict get $entry kind] eq "spice"} {
        foreach label [dict get $entry runs] {
            if {$label ni $wanted} {
                lappend wanted $label
            }
        }
    }
}
foreach label $wanted {
    if {[dict get $run_table $label long]} {
        lappend run_queue $label
    }
}
foreach label $wanted {
    if {![dict get $run_table $label long]} {
        lappend run_queue $label
    }
}
schedule

foreach name $selected {
    set entry [dict get $case_table $name]
    if {[dict get $entry kind] eq "script"} {
        report $name [evaluate_script $name $entry]
    }
}

while {[dict size $reported] < [llength $selected]} {
    vwait run_results
}
exit [expr {$failures > 0}]
