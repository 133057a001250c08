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
# In low gain the stand-in scales its transconductance by low_gm_ratio, adds
# low_c to the tank and low_shunt_r across the input (none when 0).

proc tank_params {code centre step args} {
    global pi
    set p [dict create \
        input_r     50      input_l     0       input_gm     20e-3 \
        tank_r      250     tank_l      2e-9    tank_step    $step \
        above_level 0       vbn_share   0.07    iref_share   0.03 \
        low_c       0       low_shunt_r 0       low_gm_ratio 0.25]
    set p [dict merge $p $args]
    set total [expr {1.0/((2*$pi*$centre)**2*[dict get $p tank_l])}]
    dict set p tank_c0 [expr {$total - $code*$step}]
    return $p
}

# The stand-in in low gain, as a tank of its own
proc tank_low {p} {
    dict set p input_gm [expr {[dict get $p input_gm]*[dict get $p low_gm_ratio]}]
    dict set p tank_c0  [expr {[dict get $p tank_c0] + [dict get $p low_c]}]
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

# Input impedance, with the low-gain shunt if asked for
proc tank_input_impedance {p f low} {
    global pi
    set z [cnew [dict get $p input_r] [expr {2*$pi*$f*[dict get $p input_l]}]]
    set shunt [dict get $p low_shunt_r]
    if {$low && $shunt > 0} {
        set z [cdiv [cmul $z [creal_of $shunt]] [cadd $z [creal_of $shunt]]]
    }
    return $z
}

# ============================================================================
# Expected figures
# ============================================================================
# Each item: figure expected tolerance ?expression?. A tolerance ending in %
# is relative to the expected value.

# Both gain modes at the code found in high gain
proc expect_ac {p} {
    global carrier
    set code     [tank_best_code $p $carrier]
    set low      [tank_low $p]
    set gain     [tank_gain_db $p $carrier $code]
    set gain_low [tank_gain_db $low $carrier $code]
    set fc       [tank_centre $p $code]
    set fc_low   [tank_centre $low $code]
    list \
        [list code             $code                              0] \
        [list gain_db          $gain                              0.02] \
        [list fc_ghz           [expr {$fc/1e9}]                   0.1%] \
        [list vbn_residual     [dict get $p vbn_share]            1%] \
        [list iref_residual    [dict get $p iref_share]           1%] \
        [list gain_low_db      $gain_low                          0.02] \
        [list fc_low_ghz       [expr {$fc_low/1e9}]               0.1%] \
        [list gain_step_db     [expr {$gain - $gain_low}]         0.02] \
        [list centre_shift_pct [expr {abs($fc_low/$fc - 1)*100}]  0.1]
}

# Band edges and the peak, if it lies in the band
proc band_ripple {p code} {
    global band_low band_high
    set fc [tank_centre $p $code]
    set points [list $band_low $band_high]
    if {$fc > $band_low && $fc < $band_high} {
        lappend points $fc
    }
    set gains {}
    foreach f $points {
        lappend gains [tank_gain_db $p $f $code]
    }
    expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}
}

proc expect_ripple {p} {
    global carrier
    set code [tank_best_code $p $carrier]
    list \
        [list ripple_db     [band_ripple $p $code]             0.02] \
        [list ripple_low_db [band_ripple [tank_low $p] $code]  0.02]
}

# Centres of the end codes
proc expect_tune {p} {
    global carrier
    set fc0  [tank_centre $p 0]
    set fc15 [tank_centre $p 15]
    list \
        [list fc0_ghz       [expr {$fc0/1e9}]                  0.1%] \
        [list fc15_ghz      [expr {$fc15/1e9}]                 0.1%] \
        [list tune_up_pct   [expr {($fc0/$carrier - 1)*100}]   0.1] \
        [list tune_down_pct [expr {(1 - $fc15/$carrier)*100}]  0.1]
}

# Worst reflection over the deck's 85 points, at the port behind 50 ohm
proc worst_s11 {p low} {
    global z0 band_low band_high
    set worst -1e9
    for {set i 0} {$i < 85} {incr i} {
        set f [expr {$band_low + $i*($band_high - $band_low)/84.0}]
        set z [cadd [tank_input_impedance $p $f $low] [couple_impedance $f]]
        set gamma [cdiv [csub $z [creal_of $z0]] [cadd $z [creal_of $z0]]]
        set worst [expr {max($worst, [db20 [cmag $gamma]])}]
    }
    return $worst
}

proc expect_s11 {p} {
    global carrier
    list \
        [list code       [tank_best_code $p $carrier] 0] \
        [list s11_db     [worst_s11 $p 0]             0.02] \
        [list s11_low_db [worst_s11 $p 1]             0.02]
}

# Source at 290 K; coupling resistance and the input resistor at the circuit
# temperature, the latter seen through the source and coupling impedance. In
# low gain the stand-in adds the current noise of low_noise_r at the input.
proc expect_noise {p} {
    global carrier kelvin t_source z0 couple_r
    set rin   [dict get $p input_r]
    set ratio [expr {$kelvin/$t_source}]
    set zs    [cadd [creal_of $z0] [couple_impedance $carrier]]
    set f [expr {1 + $ratio*$couple_r/$z0}]
    if {[dict get $p input_noisy]} {
        set f [expr {$f + $ratio*[cmag $zs]**2/($rin*$z0)}]
    }
    set f_low [expr {$f + $ratio*[cmag $zs]**2/([dict get $p low_noise_r]*$z0)}]
    list \
        [list nf_db     [expr {10*log10($f)}]      0.02] \
        [list nf_low_db [expr {10*log10($f_low)}]  0.02]
}

# In low gain the transconductance is scaled and the shunt follows its own sense
proc twoport_admittance {p code low} {
    global mixer_r
    set g1  [expr {1.0/[dict get $p port1_r]}]
    set g2  [expr {1.0/[dict get $p port2_r] + 1.0/$mixer_r}]
    set gf  [expr {1.0/[dict get $p feedback_r]}]
    set gm  [dict get $p forward_gm]
    set sense [dict get $p shunt_sense]
    if {$low} {
        set gm [expr {$gm*[dict get $p low_gm_ratio]}]
        set sense [dict get $p low_shunt_sense]
    }
    set bit3 [expr {$code >= 8}]
    if {$sense > 0 ? $bit3 : !$bit3} {
        set g2 [expr {$g2 + 1.0/[dict get $p shunt_r]}]
    }
    list [list [creal_of [expr {$g1 + $gf}]] [creal_of [expr {-$gf}]]] \
         [list [creal_of [expr {$gm - $gf}]] [creal_of [expr {$g2 + $gf}]]]
}

# Ports at p1 (before the coupling capacitor) and at out, S in 50 ohm.
# Returns the least K and mu over the codes and frequencies.
proc stab_worst {p low} {
    global z0
    set k_min  1e9
    set mu_min 1e9
    for {set code 0} {$code < 16} {incr code} {
        set z_dut [mat_inverse [twoport_admittance $p $code $low]]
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
    list $k_min $mu_min
}

proc expect_stab {p} {
    lassign [stab_worst $p 0] k_min mu_min
    lassign [stab_worst $p 1] k_min_low mu_min_low
    list \
        [list k_min      $k_min      1%] \
        [list mu_min     $mu_min     1%] \
        [list k_min_low  $k_min_low  1%] \
        [list mu_min_low $mu_min_low 1%]
}

# The bench judges M1 against 43 times the reference (its effective ratio)
# and against 50 (its finger ratio). The fixture's reference is 50 uA through
# a 1:1 PMOS mirror. In low gain the stand-in copies low_mirror_gain times
# the reference and its cascode node is low_head_v above rfin.
proc expect_bias {p} {
    global vdd
    set gain [dict get $p mirror_gain]
    set low  [dict get $p low_mirror_gain]
    set load [dict get $p iref_r]
    list \
        [list mirror_error_pct       [expr {($gain/43.0 - 1)*100}]  0.05] \
        [list finger_ratio_error_pct [expr {($gain/50.0 - 1)*100}]  0.05] \
        [list vds_m1                 [dict get $p head_v]           1e-4] \
        [list i_ref_ua               50.0                           5%] \
        [list iref_law               0     5e-4  "\$v_iref - $load*\$i_ref_ua*1e-6"] \
        [list supply_sum             $vdd  1e-4  {$v_iref + $v_ref_source}] \
        [list id_m1_law              0     1e-3  "\$id_m1_ma - $gain*\$i_ref_ua/1000"] \
        [list vds_m1_low             [dict get $p low_head_v]       1e-4] \
        [list id_m1_low_law          0     1e-3  "\$id_m1_low_ma - $low*\$i_ref_ua/1000"]
}

# The transient gain carries the trapezoidal rule's frequency warping at the
# bench's 14 ps step (about 0.4%), worth about 0.15 dB on a code 1% off centre.
# Enable (30.05 ns) passes two synchroniser stages, the settle phase starts
# at the 85 ns edge and lasts 7 cycles, then 16 slots of 3 cycles at 50 MHz:
# done rises at the 1185 ns edge plus the drivers' delay, 1155.3 ns after
# enable.
proc expect_cal {p final} {
    global carrier
    set fc   [tank_centre $p $final]
    set f7   [tank_centre $p 7]
    set best [tank_best_code $p $carrier]
    list \
        [list code         $final                                    0] \
        [list cal_time_ns  1155.3                                    1] \
        [list gain_db      [tank_gain_db $p $carrier $final]         0.3] \
        [list fc_ghz       [expr {$fc/1e9}]                          0.1%] \
        [list fc_error_pct [expr {abs($fc/$carrier - 1)*100}]        0.1] \
        [list spread_pct   [expr {abs($f7/$carrier - 1)*100}]        0.1] \
        [list best_code    $best                                     0] \
        [list code_offset  [expr {$final - $best}]                   0]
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
# ac: best code, gain, centre and ripple in both gain modes
# ----------------------------------------------------------------------------
# Code 5 keeps its centre in low gain; code 11 moves it by about 0.9% and
# has another gain step.

set ac5  [tank_params 5  $carrier 60e-15]
set ac11 [tank_params 11 $carrier 60e-15 low_c 40e-15 low_gm_ratio 0.3 low_shunt_r 100]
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

spice_run  ac_missing_low_figure ac standin_tank.spice $ac11 \
    edits [list {^echo "gain_step_db = } {}]
spice_case ac_missing_low_figure ac_missing_low_figure [expect_ac $ac11] \
    fails 1 reason {^gain_step_db missing}

spice_run  ac_garbled_standin ac standin_garbled.spice {}
spice_case ac_garbled_standin ac_garbled_standin [expect_ac $ac5] \
    fails 1 reason {ngspice}

spice_run  s11_garbled_number s11 standin_tank.spice [tank_params 5 $carrier 60e-15] \
    edits [list {^echo "code = \$&best_code"} {echo "code = $\&best_code steps"}]
spice_case s11_garbled_number s11_garbled_number \
    [expect_s11 [tank_params 5 $carrier 60e-15]] fails 1 reason {^code unreadable}

# ----------------------------------------------------------------------------
# tune: centres of the end codes, the lower one past the carrier in tune_b
# ----------------------------------------------------------------------------

set tune_a [tank_params 5  $carrier 60e-15]
set tune_b [tank_params 15 [expr {1.03*$carrier}] 40e-15]
spice_run  tune_a tune standin_tank.spice $tune_a
spice_run  tune_b tune standin_tank.spice $tune_b
spice_case tune_a tune_a [expect_tune $tune_a]
spice_case tune_b tune_b [expect_tune $tune_b]

spice_run  tune_missing_figure tune standin_tank.spice $tune_a \
    edits [list {^echo "tune_up_pct = } {}]
spice_case tune_missing_figure tune_missing_figure [expect_tune $tune_a] \
    fails 1 reason {^tune_up_pct missing}

spice_run  tune_garbled_standin tune standin_garbled.spice {}
spice_case tune_garbled_standin tune_garbled_standin [expect_tune $tune_a] \
    fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# s11: worst point at either band edge, low gain with its own input shunt
# ----------------------------------------------------------------------------

foreach {name code input_r input_l low_shunt_r} {
    s11_100ohm    9   100  0     100
    s11_series_l  5   50   3e-9  200
    s11_matched   11  50   0     50
} {
    set p [tank_params $code $carrier 60e-15 input_r $input_r input_l $input_l \
               low_shunt_r $low_shunt_r]
    spice_run  $name s11 standin_tank.spice $p
    spice_case $name $name [expect_s11 $p]
}

set p [tank_params 9 $carrier 60e-15 input_r 100 low_shunt_r 100]
spice_run  s11_missing_low_figure s11 standin_tank.spice $p \
    edits [list {^echo "s11_low_db = } {}]
spice_case s11_missing_low_figure s11_missing_low_figure [expect_s11 $p] \
    fails 1 reason {^s11_low_db missing}

# ----------------------------------------------------------------------------
# noise: source at 290 K against a resistor at 300.15 K
# ----------------------------------------------------------------------------

foreach {name noisy low_noise_r} {noise_noisy 1 100 noise_noiseless 0 200} {
    set p [dict create input_r 50 input_noisy $noisy output_gain 2 low_noise_r $low_noise_r]
    spice_run  $name noise standin_noise.spice $p
    spice_case $name $name [expect_noise $p]
}

set p [dict create input_r 50 input_noisy 1 output_gain 2 low_noise_r 100]
spice_run  noise_garbled_low_number noise standin_noise.spice $p \
    edits [list {^echo "nf_low_db = \$&nf_low"} {echo "nf_low_db = $\&nf_low dB"}]
spice_case noise_garbled_low_number noise_garbled_low_number [expect_noise $p] \
    fails 1 reason {^nf_low_db unreadable}

# ----------------------------------------------------------------------------
# stab: worst code low in one case, high in the other
# ----------------------------------------------------------------------------
# The second network is five times lower in impedance, so that the mixer's
# gate capacitance, absent from the expected values, moves mu by well under 1%
# at 10 GHz. Low gain has 0.3 of the transconductance and the shunt on the
# other half of the codes, so its worst code is on the other side.

foreach {name sense scale feedback} {stab_worst_low 1 1 500 stab_worst_high -1 5 400} {
    set p [dict create port1_r [expr {50.0/$scale}] port2_r [expr {100.0/$scale}] \
                       feedback_r [expr {double($feedback)/$scale}] \
                       forward_gm [expr {0.1*$scale}] \
                       shunt_r [expr {200.0/$scale}] shunt_sense $sense \
                       low_gm_ratio 0.3 low_shunt_sense [expr {-$sense}]]
    spice_run  $name stab standin_twoport.spice $p
    spice_case $name $name [expect_stab $p]
}

spice_run  stab_garbled_standin stab standin_garbled.spice {}
spice_case stab_garbled_standin stab_garbled_standin [expect_stab $p] \
    fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# bias: mirror error of either sign, low gain the other way
# ----------------------------------------------------------------------------

foreach {name ratio low_ratio low_head_v} {bias_plus5 1.05 0.97 0.23 bias_minus5 0.95 1.02 0.17} {
    set p [dict create iref_r 10e3 mirror_gain [expr {43*$ratio}] choke_r 15.33 head_v 0.2 \
                       low_mirror_gain [expr {43*$low_ratio}] low_head_v $low_head_v]
    spice_run  $name bias standin_mirror.spice $p
    spice_case $name $name [expect_bias $p]
}

spice_run  bias_missing_low_figure bias standin_mirror.spice $p \
    edits [list {^echo "vds_m1_low = } {}]
spice_case bias_missing_low_figure bias_missing_low_figure [expect_bias $p] \
    fails 1 reason {^vds_m1_low missing}

# ----------------------------------------------------------------------------
# power: 1 mA of load in high gain and 2 mA in low gain, on top of the
# fixture's own share
# ----------------------------------------------------------------------------

spice_run  power_open power standin_supply.spice {supply_r 0 low_supply_r 0}
spice_run  power_load power standin_supply.spice {supply_r 1200 low_supply_r 600}

# Open stand-in: the reference's 50 uA leg at 1.2 V and the idle logic
spice_case power_open power_open \
    [list [list power_mw 0.061 0.002] [list power_low_mw 0.061 0.002]]
spice_case power_step {power_open power_load} \
    [list [list power_step     1.2 1% {${power_load.power_mw} - ${power_open.power_mw}}] \
          [list power_low_step 2.4 1% {${power_load.power_low_mw} - ${power_open.power_low_mw}}]]

spice_run  power_missing_low_figure power standin_supply.spice {supply_r 1200 low_supply_r 600} \
    edits [list {^echo "power_low_mw = } {}]
spice_case power_missing_low_figure power_missing_low_figure \
    [list [list power_mw 1.261 0.002] [list power_low_mw 2.461 0.002]] \
    fails 1 reason {^power_low_mw missing}

# ----------------------------------------------------------------------------
# cal: every code kept, or code 0 alone
# ----------------------------------------------------------------------------
# The code with most gain is 14 in the first case and 1 in the second, so
# the offset is +1 and -1.

set cal_high [tank_params 15 [expr {0.99*$carrier}] 40e-15 above_level $vdd]
set cal_low  [tank_params 0  [expr {1.01*$carrier}] 50e-15 above_level 0]
set cpu_script [file join $root benches cpu_seconds.tcl]
spice_run  cal_above_high cal standin_tank.spice $cal_high long 1 post $cpu_script
spice_run  cal_above_low  cal standin_tank.spice $cal_low  long 1
spice_case cal_above_high cal_above_high [expect_cal $cal_high 15]
spice_case cal_above_low  cal_above_low  [expect_cal $cal_low 0]

spice_case cal_cpu_seconds cal_above_high [list [list cpu_ratio 1 0.5 {$cpu_s/$wall_s}]]

# ----------------------------------------------------------------------------
# compress: cubic transfer, the 1 dB point near either step
# ----------------------------------------------------------------------------
# The bench's steps of available power, the reference first. The stand-in's
# rfin is its input resistor behind the 50 ohm source and the coupling
# capacitor. The expected points follow the bench's interpolation in dB
# between the first step past 1 dB and the one before it.

set compress_levels {-30}
for {set level -16} {$level <= 10} {incr level} {
    lappend compress_levels $level
}

# Gain from the open source to out at each step
proc compress_gains {p low} {
    global carrier compress_levels z0
    set rin [dict get $p input_r]
    set z   [cadd [creal_of [expr {$rin + $z0}]] [couple_impedance $carrier]]
    set h   [cmag [cdiv [creal_of $rin] $z]]
    set prefix [expr {$low ? "low_" : ""}]
    set gain1 [dict get $p ${prefix}gain1]
    set gain3 [dict get $p ${prefix}gain3]
    set gains {}
    foreach level $compress_levels {
        set a [expr {$h*sqrt(0.4*10**($level/10.0))}]
        lappend gains [db20 [expr {abs($h*($gain1 + 0.75*$gain3*$a**2))}]]
    }
    return $gains
}

proc compress_point {gains} {
    global compress_levels
    set reference [lindex $gains 0]
    for {set k 2} {$k < [llength $gains]} {incr k} {
        if {[lindex $gains $k] - $reference < -1} {
            set above [expr {[lindex $gains $k-1] - $reference + 1}]
            set below [expr {[lindex $gains $k] - $reference + 1}]
            return [expr {[lindex $compress_levels $k-1] + $above/($above - $below)}]
        }
    }
    error "no 1 dB point in the expected gains"
}

proc expect_compress {p} {
    set high      [compress_gains $p 0]
    set low       [compress_gains $p 1]
    set point     [compress_point $high]
    set point_low [compress_point $low]
    list \
        [list code              [dict get $p peak_code]          0] \
        [list gain_small_db     [lindex $high 0]                 0.02] \
        [list gain_small_low_db [lindex $low 0]                  0.02] \
        [list p1db_dbm          $point                           0.05] \
        [list p1db_low_dbm      $point_low                       0.05] \
        [list p1db_margin_db    [expr {$point_low - $point}]     0.05]
}

# High gain: the point at -8.8 dBm, a fifth of a step above -9 dBm. Low
# gain: at +2.75 dBm, three quarters of a step above +2 dBm.
set compress_a [dict create input_r 50 gain1 4 gain3 -44 low_gain1 1 low_gain3 -0.77 peak_code 4]
spice_run  compress_a compress standin_compress.spice $compress_a
spice_case compress_a compress_a [expect_compress $compress_a]

# A linear stand-in never compresses; its gain keeps out under the clip
set compress_linear [dict merge $compress_a {gain1 0.8 gain3 0}]
spice_run  compress_linear compress standin_compress.spice $compress_linear
spice_case compress_linear compress_linear [expect_compress $compress_a] \
    fails 1 reason {no 1 dB compression}

spice_run  compress_garbled_standin compress standin_garbled.spice {}
spice_case compress_garbled_standin compress_garbled_standin [expect_compress $compress_a] \
    fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# modes: gain settling after each change, iref dip against rise
# ----------------------------------------------------------------------------

# The bench's times; its edges pass a kit buffer, about 0.1 ns late
set modes_times [dict create to_low 100.1e-9 to_high 300.1e-9 sleep 500.1e-9 wake 560.1e-9]

# Level after a first-order move from start towards target from t0
proc first_order {start target t0 tau t} {
    if {$t <= $t0} {
        return $start
    }
    expr {$target + ($start - $target)*exp(-($t - $t0)/$tau)}
}

# Stand-in gain at time t: the mode level times the awake level
proc modes_gain {p t} {
    global modes_times
    dict with modes_times {}
    set high [dict get $p mode_gain_high]
    set low  [dict get $p mode_gain_low]
    set tau  [dict get $p mode_tau]
    if {$t < $to_high} {
        set mode [first_order $high $low $to_low $tau $t]
    } else {
        set mode [first_order [first_order $high $low $to_low $tau $to_high] $high $to_high $tau $t]
    }
    set tau [dict get $p awake_tau]
    if {$t < $wake} {
        set awake [first_order 1.0 0.0 $sleep $tau $t]
    } else {
        set awake [first_order [first_order 1.0 0.0 $sleep $tau $wake] 1.0 $wake $tau $t]
    }
    expr {$mode*$awake}
}

# Gain over the 12 whole cycles that end at till, Simpson's rule
proc modes_window_db {p till} {
    global carrier
    set window [expr {12/$carrier}]
    set from   [expr {$till - $window}]
    set steps  240
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight*[modes_gain $p [expr {$from + $i*$window/$steps}]]}]
    }
    db20 [expr {$sum/(3.0*$steps)}]
}

# Stand-in iref at time t: bumps of 1 and 3 ns and of 10 and 30 ns after
# each edge of gain_low, split by sign
proc modes_iref {p t} {
    global modes_times
    dict with modes_times {}
    foreach tau {1e-9 3e-9 10e-9 30e-9} {
        set level($tau) [expr {[first_order 0.0 1.0 $to_low $tau $t] \
                               - [first_order 0.0 1.0 $to_high $tau $t]}]
    }
    set fast [expr {$level(1e-9) - $level(3e-9)}]
    set slow [expr {$level(10e-9) - $level(30e-9)}]
    expr {[dict get $p iref_start] \
          - [dict get $p iref_low_dip]*max($fast, 0) \
          + [dict get $p iref_high_rise]*max(-$fast, 0) \
          + [dict get $p iref_low_rise]*max($slow, 0) \
          - [dict get $p iref_high_dip]*max(-$slow, 0)}
}

# Larger of the dip and the rise from the level 1 ns before the change, in mV
proc modes_iref_move {p change till} {
    set start [modes_iref $p [expr {$change - 1e-9}]]
    set lowest $start
    set highest $start
    for {set t $change} {$t <= $till} {set t [expr {$t + 10e-12}]} {
        set v [modes_iref $p $t]
        set lowest  [expr {min($lowest, $v)}]
        set highest [expr {max($highest, $v)}]
    }
    expr {max($start - $lowest, $highest - $start)*1000}
}

proc expect_modes {p} {
    global modes_times
    dict with modes_times {}
    set low_settled  [modes_window_db $p 300e-9]
    set low_early    [modes_window_db $p 200e-9]
    set high_settled [modes_window_db $p 500e-9]
    set high_early   [modes_window_db $p 400e-9]
    set awake        [modes_window_db $p 1560e-9]
    list \
        [list code               [dict get $p peak_code]                      0] \
        [list gain_high_db       $high_settled                                0.01] \
        [list gain_low_db        $low_settled                                 0.01] \
        [list mode_low_error_db  [expr {abs($low_early - $low_settled)}]     0.01] \
        [list mode_high_error_db [expr {abs($high_early - $high_settled)}]   0.01] \
        [list wake_error_db      [expr {abs($awake - $high_settled)}]        0.01] \
        [list iref_low_mv        [modes_iref_move $p $to_low $to_high]        2%] \
        [list iref_high_mv       [modes_iref_move $p $to_high $sleep]         2%]
}

# After the rise of gain_low the dip is the larger in modes_a and the rise
# in modes_b, after its fall the other way round.
set modes_a [dict create peak_code 6 mode_gain_high 10 mode_gain_low 2.5 mode_tau 25e-9 awake_tau 400e-9 \
                 iref_start 0.8 iref_low_dip 0.035 iref_low_rise 0.018 \
                 iref_high_rise 0.05 iref_high_dip 0.02]
set modes_b [dict create peak_code 9 mode_gain_high 8 mode_gain_low 2.4 mode_tau 20e-9 awake_tau 300e-9 \
                 iref_start 0.7 iref_low_dip 0.015 iref_low_rise 0.045 \
                 iref_high_rise 0.025 iref_high_dip 0.06]
spice_run  modes_a modes standin_modes.spice $modes_a
spice_case modes_a modes_a [expect_modes $modes_a]

# modes_b stops at 510 ns, which saves two thirds of its run: its last gain
# window is moved to end at sleep, and it is judged on every figure but the
# wake-up error, whose window it no longer reaches. The other figures use
# nothing after 500 ns.
spice_run  modes_b modes standin_modes.spice $modes_b \
    edits [list {stop=1570n$} {stop=510n} \
                {^let ends\[4\] = wake \+ 1u$} {let ends[4] = sleep}]
spice_case modes_b modes_b [lsearch -all -inline -not -index 0 [expect_modes $modes_b] wake_error_db]

spice_run  modes_garbled_standin modes standin_garbled.spice {}
spice_case modes_garbled_standin modes_garbled_standin [expect_modes $modes_a] \
    fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# pdown: three power-down windows and the front end after done
# ----------------------------------------------------------------------------
# The code is 7 after reset, 0 after a calibration that keeps code 0 alone
# (above stays low) and 5 under the override. enable rises at 450 ns while
# the logic waits out 75 cycles after pd falls at 400 ns, so the calibration
# starts at the 1945 ns edge and done rises 1100 ns later, plus the
# drivers' delay.

proc expect_pdown {p} {
    set leak [expr {[dict get $p leak_current]*1e6}]
    set step [expr {[dict get $p leak_step]*1e6}]
    list \
        [list done_ns         1185.35                                      1] \
        [list pd_reset_ua     [expr {$leak + 7*$step}]                     0.5%] \
        [list pd_after_cal_ua $leak                                        0.5%] \
        [list pd_override_ua  [expr {$leak + 5*$step}]                     0.5%] \
        [list fe_current_ua   [expr {[dict get $p front_current]*1e6}]     0.5%] \
        [list lna_current_ma  [expr {[dict get $p lna_current]*1000}]      0.5%]
}

set pdown_a [dict create lna_current 2.1e-3 front_current 12e-6 leak_current 1e-6 leak_step 0.5e-6]
spice_run  pdown_a pdown standin_pdown.spice $pdown_a
spice_case pdown_a pdown_a [expect_pdown $pdown_a]

spice_run  pdown_garbled_standin pdown standin_garbled.spice {}
spice_case pdown_garbled_standin pdown_garbled_standin [expect_pdown $pdown_a] \
    fails 1 reason {ngspice}

# ----------------------------------------------------------------------------
# cpu_seconds.tcl
# ----------------------------------------------------------------------------

script_case cpu_sum_of_two [list tclsh $cpu_script [file join $case_root cpu_two_times.log]] \
    0 {^cpu_s = 99\.75$}
script_case cpu_signoff_dir [list tclsh $cpu_script] \
    0 {^cpu_s = 99\.75$} env [list SIGNOFF_DIR [file join $build_root cpu_signoff_dir]] \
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
# process_cpu.tcl: a typed stat line, a child of known CPU, faulty inputs
# ----------------------------------------------------------------------------
# The typed line has 150 + 50 ticks of its own and 1000 + 200 of its
# children; a field off by one either way gives 12.10 or 12.70 s.

set process_case [file join $root tests process_cpu_case.tcl]
script_case process_cpu_typed [list tclsh $process_case [file join $case_root proc_stat.txt] 100] \
    0 {^cpu_s = 14\.00$}
script_case process_cpu_child [list tclsh $process_case burn 1.0] \
    0 {^cpu_s = 1\.[0-2][0-9]$}
foreach {name input} {
    process_cpu_garbled proc_stat_garbled.txt
    process_cpu_short   proc_stat_short.txt
    process_cpu_missing proc_stat_missing.txt
} {
    script_case $name [list tclsh $process_case [file join $case_root $input] 100] nonzero {^$}
}

# ----------------------------------------------------------------------------
# cpu_report.tcl: a typed CI run, and faulty inputs
# ----------------------------------------------------------------------------
# The typed run's benches sort the other way round by name and by time, its
# fault has two runs, and the cal run's post figure must not count. The rest
# of the signoff run is 100 - 60 - 12.5 - 9 - 7 s.

set report_script [file join $root scripts cpu_report.tcl]
set report_root   [file join $case_root cpu_report]
set report_table [join {
    {^CPU time of CI by part, largest first}
    {\s+cpu_s\s+runs\s+part}
    {\s+60\.0\s+1  bench demo/cal}
    {\s+30\.5\s+step make_test}
    {\s+12\.5\s+1  bench demo/model}
    {\s+11\.5\s+rest of signoff:demo}
    {\s+9\.0\s+2  fault demo/slip}
    {\s+7\.0\s+2  bench demo/ac}
    {\s+2\.0\s+step make_layout}
    {\s+132\.5\s+total of 3 steps, 73 s of wall time$}
} \n]
script_case cpu_report_typed \
    [list tclsh $report_script [file join $report_root steps.txt] [file join $report_root signoff]] \
    0 $report_table
foreach {name steps tree} {
    cpu_report_over          steps_over.txt    signoff
    cpu_report_garbled_step  steps_garbled.txt signoff
    cpu_report_missing_steps steps_missing.txt signoff
    cpu_report_garbled_log   steps.txt         garbled
    cpu_report_no_time       steps.txt         no_time
    cpu_report_no_cpu        steps.txt         no_cpu
    cpu_report_no_log        steps.txt         no_log
} {
    script_case $name [list tclsh $report_script [file join $report_root $steps] \
                           [file join $report_root $tree]] nonzero {^$}
}

# ----------------------------------------------------------------------------
# y21: the input stage alone
# ----------------------------------------------------------------------------
# y21 = gm - j w Cfb and y11 = 1/Rin + j w (Cin + Cfb), with the tank port
# held at a supply. In low gain the stand-in scales gm and the bias current
# by low_gm_ratio and keeps its input side.

proc expect_y21 {p} {
    global pi carrier
    set w [expr {2*$pi*$carrier}]
    set cf [dict get $p feedback_c]
    set y11_re [expr {1000.0/[dict get $p input_r]}]
    set y11_im [expr {$w*($cf + [dict get $p input_c])*1000}]
    set y21_im [expr {-$w*$cf*1000}]
    set items {}
    foreach {prefix ratio} [list "" 1.0 "_low" [dict get $p low_gm_ratio]] {
        set y21_re [expr {[dict get $p forward_gm]*$ratio*1000}]
        lappend items \
            [list y21${prefix}_ms    [expr {hypot($y21_re, $y21_im)}]                0.2%] \
            [list y21${prefix}_re_ms $y21_re                                         0.2%] \
            [list y21${prefix}_im_ms $y21_im                                         0.5%] \
            [list y11${prefix}_re_ms $y11_re                                         0.2%] \
            [list y11${prefix}_im_ms $y11_im                                         0.5%] \
            [list itank${prefix}_ma  [expr {[dict get $p bias_i]*$ratio*1000}]      0.2%]
    }
    return $items
}

set y21_a [dict create forward_gm 25e-3 feedback_c 0.2e-12 input_r 40 input_c 0.5e-12 bias_i 2e-3 \
               low_gm_ratio 0.25]
set y21_b [dict create forward_gm 15e-3 feedback_c 1e-18   input_r 80 input_c 1e-12   bias_i 1e-3 \
               low_gm_ratio 0.4]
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
# ripple of k A^2 |H(2w)|^3 peak to peak through its three buffered poles,
# 0.33 and 0.17 mV with their 0.2 ns. The level averages over five periods
# keep a few microvolts of that ripple through the solver's uneven steps,
# so the settled levels are judged to 10 uV, a tenth of the settling row.
# The held level is the kept level plus the pedestal, and moves by the
# coupling share of vdet while held. With a positive pedestal code 3 (equal
# to code 2) is rejected, with a negative one it is kept. Pass 2 raises
# code 1 by the amplitude that the bench works out from its own decision_mv,
# so its steps are judged against that figure.

proc detpath_level {p amplitude} {
    expr {[dict get $p det_offset] + [dict get $p det_k]*$amplitude**2/2.0}
}

proc expect_detpath {p} {
    set l60 [detpath_level $p 0.060]
    set l63 [detpath_level $p 0.063]
    set c   [dict get $p hold_coupling]
    set ped [dict get $p hold_pedestal]
    set k   [dict get $p det_k]
    set step "$k/2.0*((0.06*(1 + 0.05*3/\$decision_mv))**2 - 0.06**2)"
    set current [expr {[dict get $p det_current]*1e6}]
    list \
        [list code0_sample_mv     [expr {$ped*1000}]                      0.01] \
        [list decision_mv         [expr {($l63 - $l60)*1000}]             0.5%] \
        [list vdet_minus_vbest_mv [expr {-$ped*1000}]                     0.01] \
        [list coupling_fall       $c                                      1%] \
        [list coupling_rise       $c                                      1%] \
        [list settle_down_mv      0                                       0.01] \
        [list settle_mv           0                                       0.01] \
        [list cal_ua              $current                                0.5%] \
        [list step_up_law         0  0.01  "\$step_up_mv - ((1 - $c)*$step - $ped)*1000"] \
        [list step_down_law       0  0.01  "\$step_down_mv - (-(1 - $c)*$step - $ped)*1000"] \
        [list above_up            1                                       0] \
        [list above_down          0                                       0]
}

# The ripple of slot 3 (63 mV) at its true value. A bench that resolves it
# reads it within 3%: gear at a 5 ps step reads this stand-in's 2.6% low.
proc expect_detpath_ripple {p} {
    global pi carrier
    set w2 [expr {2*2*$pi*$carrier*[dict get $p det_tau]}]
    list [list ripple_mv [expr {[dict get $p det_k]*0.063**2/(1 + $w2**2)**1.5*1000}] 3%]
}

set detpath_a [dict create det_offset 0.1 det_k 20 det_tau 0.2e-9 det_current 100e-6 \
                   hold_coupling 0.1 hold_pedestal 0.2e-3]
set detpath_b [dict create det_offset 0.2 det_k 10 det_tau 0.2e-9 det_current 50e-6 \
                   hold_coupling 0.05 hold_pedestal -0.3e-3]
spice_run  detpath_a detpath {} $detpath_a cell_standin standin_detpath.spice long 1
spice_run  detpath_b detpath {} $detpath_b cell_standin standin_detpath.spice long 1
spice_case detpath_a detpath_a [expect_detpath $detpath_a]
spice_case detpath_b detpath_b [expect_detpath $detpath_b]
spice_case detpath_ripple_a detpath_a [expect_detpath_ripple $detpath_a]
spice_case detpath_ripple_b detpath_b [expect_detpath_ripple $detpath_b]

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
    global kit root case_root temp_c vdd
    set models [file join $kit libs.tech ngspice models]
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp $temp_c" \
        ".param vdd=$vdd" \
        ".include [file join $case_root standin_stdcells.spice]" \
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
    if {[dict get $entry bench] in {cal power pdown} && ![file exists $cosim_lib]} {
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
            if {![string is integer -strict $max_jobs] || $max_jobs < 1 || $max_jobs > 8} {
                puts stderr "error: -jobs takes 1 to 8"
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
