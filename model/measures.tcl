# ============================================================================
# measures.tcl               fit and measures of the LNA model
# ============================================================================

package require Tcl 8.6

namespace eval ::model {
    variable pi [expr {acos(-1)}]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::model::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::model::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Text of a model deck with its @NAME@ fields filled in from a list of
# field and value pairs. A field left without a value is an error.
proc ::model::fill_deck {path fields} {
    set text [string map $fields [read_text $path]]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "deck [file tail $path] has no value for $missing"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc ::model::is_number {text} {
    variable number_pattern
    expr {[regexp $number_pattern $text] && [string is double -strict $text]}
}

# SPICE value with an optional scale suffix (40f, 26u, 1.5meg)
proc ::model::spice_value {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        error "not a SPICE value: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa*$scale}]
        }
    }
    error "unknown scale in SPICE value '$text'"
}

# ----------------------------------------------------------------------------
# Complex values as {re im}
# ----------------------------------------------------------------------------

proc ::model::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ::model::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::model::cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc ::model::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc ::model::cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }

proc ::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "division by a zero complex value"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc ::model::db20 {value} {
    if {$value <= 0.0} {
        error "no decibels of a non-positive magnitude ($value)"
    }
    expr {20.0*log10($value)}
}

# ----------------------------------------------------------------------------
# Tables written by wrdata
# ----------------------------------------------------------------------------

# Reads a wrdata table with its header of vector names. Returns a dict of
# column name to list; the first column is the scale, under the name given.
proc ::model::read_table {path scale names} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set header [lindex $lines 0]
    set positions {}
    foreach name $names {
        set at [lsearch -exact $header $name]
        if {$at < 1} {
            error "table $path has no column $name"
        }
        lappend positions $at
    }
    set table [dict create $scale {}]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "table $path, line $row: [llength $line] fields, not [llength $header]"
        }
        foreach field $line {
            if {![is_number $field]} {
                error "table $path, line $row: '$field' is not a number"
            }
        }
        dict lappend table $scale [expr {double([lindex $line 0])}]
        foreach name $names at $positions {
            dict lappend table $name [expr {double([lindex $line $at])}]
        }
    }
    return $table
}

# Row of a table at one scale value, within a relative tolerance
proc ::model::row_at {table scale value} {
    set index 0
    foreach x [dict get $table $scale] {
        if {abs($x - $value) <= 1e-6*abs($value)} {
            set row [dict create]
            dict for {name column} $table {
                dict set row $name [lindex $column $index]
            }
            return $row
        }
        incr index
    }
    error "no row at $scale = $value"
}

# ----------------------------------------------------------------------------
# Input stage in both gain modes
# ----------------------------------------------------------------------------
# Reads the table of input_y.sp. Returns a dict with y11, y21 and y22 as
# {re im} for each mode (high, low) at one frequency, and band, the magnitude
# of y21 in high gain at every row. A table without either mode fails.
proc ::model::read_stage {path freq} {
    set modes {high "" low _low}
    set names {}
    foreach {mode suffix} $modes {
        foreach y {y11 y21 y22} {
            lappend names ${y}${suffix}_re ${y}${suffix}_im
        }
    }
    set table [read_table $path frequency $names]
    set row [row_at $table frequency $freq]
    set stage [dict create]
    foreach {mode suffix} $modes {
        foreach y {y11 y21 y22} {
            dict set stage $mode $y [list [dict get $row ${y}${suffix}_re] [dict get $row ${y}${suffix}_im]]
        }
    }
    set band {}
    foreach re [dict get $table y21_re] im [dict get $table y21_im] {
        lappend band [cabs [list $re $im]]
    }
    dict set stage band $band
    return $stage
}

# ----------------------------------------------------------------------------
# Tank from its admittance
# ----------------------------------------------------------------------------
# C in parallel with G and with L carrying the coil's series r. The centre is
# where the susceptance crosses zero going up, and C, L and r follow from
# dB/domega and dG/domega there. A parallel RLC alone misses the coil's loss
# falling with frequency, which moves the impedance peak about 0.4% above
# the zero of the susceptance at Q 9.
proc ::model::rlc_fit {freqs conductance susceptance} {
    variable pi
    set count [llength $freqs]
    if {$count < 3 || [llength $conductance] != $count || [llength $susceptance] != $count} {
        error "admittance table needs three rows or more, with equal columns"
    }
    set found -1
    for {set i 0} {$i < $count - 1} {incr i} {
        if {[lindex $susceptance $i] < 0.0 && [lindex $susceptance [expr {$i + 1}]] >= 0.0} {
            set found $i
            break
        }
    }
    if {$found < 0} {
        error "the susceptance does not cross zero upwards in [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set i $found
    set j [expr {$i + 1}]
    set b0 [lindex $susceptance $i]
    set b1 [lindex $susceptance $j]
    set share  [expr {-$b0/($b1 - $b0)}]
    set centre [expr {[lindex $freqs $i] + $share*([lindex $freqs $j] - [lindex $freqs $i])}]
    set slope_b [expr {($b1 - $b0)/(2.0*$pi*([lindex $freqs $j] - [lindex $freqs $i]))}]
    set g [expr {[lindex $conductance $i] + $share*([lindex $conductance $j] - [lindex $conductance $i])}]
    set span [expr {min(5, $i, $count - 1 - $j)}]
    set low  [expr {$i - $span}]
    set high [expr {$j + $span}]
    set slope_g [expr {([lindex $conductance $high] - [lindex $conductance $low])
                       /(2.0*$pi*([lindex $freqs $high] - [lindex $freqs $low]))}]
    if {$slope_b <= 0.0 || $g <= 0.0} {
        error "no resonance: slope $slope_b, conductance $g at $centre Hz"
    }

    # With D = r^2 + (wL)^2: B = 0 gives C = L/D, dB/dw gives
    # 2 w^2 L^3 = B' D^2, and dG/dw gives r = -G' D^2 / (2 w L^2).
    set w [expr {2.0*$pi*$centre}]
    set l [expr {2.0/($w*$w*$slope_b)}]
    set r 0.0
    for {set round 0} {$round < 40} {incr round} {
        for {set step 0} {$step < 30} {incr step} {
            set d [expr {$r*$r + $w*$w*$l*$l}]
            set f [expr {2.0*$w*$w*$l**3 - $slope_b*$d*$d}]
            set df [expr {6.0*$w*$w*$l*$l - 4.0*$slope_b*$d*$w*$w*$l}]
            set l [expr {$l - $f/$df}]
        }
        set d [expr {$r*$r + $w*$w*$l*$l}]
        set r [expr {max(0.0, -$slope_g*$d*$d/(2.0*$w*$l*$l))}]
    }
    set d [expr {$r*$r + $w*$w*$l*$l}]
    set c [expr {$l/$d}]
    set g_parallel [expr {$g - $r/$d}]
    return [dict create centre $centre c $c l $l r_series $r g_parallel $g_parallel \
                r [expr {1.0/$g}] q [expr {$w*$c/$g}]]
}

# ----------------------------------------------------------------------------
# Worst over codes
# ----------------------------------------------------------------------------
# Returns {value index} of the least (min) or greatest (max) value
proc ::model::worst {kind values} {
    if {$kind ni {min max}} {
        error "worst takes min or max, not $kind"
    }
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set best_index -1
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        if {$best_index < 0
            || ($kind eq "min" && $value < $best)
            || ($kind eq "max" && $value > $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    list $best $best_index
}

# Calibrated code of a table of gains at every code: the code of the most
# gain in high gain, as the loop calibrates, which low gain keeps. Returns
# {code high_gain low_gain}.
proc ::model::calibrated {gains gains_low} {
    if {[llength $gains_low] != [llength $gains]} {
        error "[llength $gains] gains in high gain, [llength $gains_low] in low gain"
    }
    lassign [worst max $gains] gain code
    set low [lindex $gains_low $code]
    if {![string is double -strict $low]} {
        error "not a number: '$low'"
    }
    list $code $gain $low
}

# Centre step from each code to the next, percent of the higher centre
proc ::model::centre_steps {centres} {
    set steps {}
    foreach upper [lrange $centres 0 end-1] lower [lrange $centres 1 end] {
        lappend steps [expr {(1.0 - $lower/$upper)*100.0}]
    }
    return $steps
}

# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

# Phasor of one frequency over uniform samples from index first to last,
# peak amplitude and phase against cos(2 pi f t)
proc ::model::phasor {samples step first last freq {start 0.0}} {
    variable pi
    set re 0.0
    set im 0.0
    set count 0
    for {set i $first} {$i <= $last} {incr i} {
        set angle [expr {2.0*$pi*$freq*($start + $i*$step)}]
        set value [lindex $samples $i]
        set re [expr {$re + $value*cos($angle)}]
        set im [expr {$im - $value*sin($angle)}]
        incr count
    }
    if {$count == 0} {
        error "no samples in the window"
    }
    list [expr {2.0*$re/$count}] [expr {2.0*$im/$count}]
}

# Available power of a 50 ohm source of this open-circuit peak amplitude
proc ::model::source_dbm {amplitude {resistance 50.0}} {
    if {$amplitude <= 0.0} {
        error "source amplitude must be positive"
    }
    expr {10.0*log10($amplitude**2/(8.0*$resistance)/1e-3)}
}

# Input IP3 from the output tones. The larger third-order product and the
# smaller fundamental are taken.
proc ::model::iip3_dbm {source_amplitude fund_low fund_high im_low im_high} {
    set fund [lindex [worst min [list [cabs $fund_low] [cabs $fund_high]]] 0]
    set im3  [lindex [worst max [list [cabs $im_low] [cabs $im_high]]] 0]
    set rejection [expr {[db20 $fund] - [db20 $im3]}]
    expr {[source_dbm $source_amplitude] + $rejection/2.0}
}

# Cubic and square coefficients of the drain current from the phasors of
# two tones. The pin's own third-order voltage through y21 is taken out
# first. For i = g3 v^3, 2f1 - f2 carries 3/4 g3 V1^2 conj(V2).
proc ::model::cubic_fit {pin_low pin_high pin_im_low pin_im_high drain_im_low drain_im_high y21} {
    set own_low  [csub $drain_im_low  [cmul $y21 $pin_im_low]]
    set own_high [csub $drain_im_high [cmul $y21 $pin_im_high]]
    set drive_low  [cscale [cmul [cmul $pin_low $pin_low] [cconj $pin_high]] 0.75]
    set drive_high [cscale [cmul [cmul $pin_high $pin_high] [cconj $pin_low]] 0.75]
    set g3_low  [cdiv $own_low $drive_low]
    set g3_high [cdiv $own_high $drive_high]
    set size [expr {([cabs $g3_low] + [cabs $g3_high])/2.0}]
    set sign [expr {[lindex $g3_low 0] + [lindex $g3_high 0] < 0.0 ? -1.0 : 1.0}]
    expr {$sign*$size}
}

proc ::model::square_fit {pin_low pin_high drain_sum} {
    lindex [cdiv $drain_sum [cmul $pin_low $pin_high]] 0
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Time from a step until the response has covered 1 - 1/e of its change,
# with linear interpolation between samples
proc ::model::time_constant {times values step_time final} {
    set index 0
    while {$index < [llength $times] && [lindex $times $index] < $step_time} {
        incr index
    }
    if {$index == 0 || $index >= [llength $times]} {
        error "step at $step_time s is outside the samples"
    }
    set initial [lindex $values [expr {$index - 1}]]
    set change [expr {$final - $initial}]
    if {$change == 0.0} {
        error "no change across the step at $step_time s"
    }
    set target [expr {$initial + (1.0 - exp(-1.0))*$change}]
    for {set i $index} {$i < [llength $times]} {incr i} {
        set previous [lindex $values [expr {$i - 1}]]
        set value [lindex $values $i]
        if {($value - $target)*$change >= 0.0} {
            set share [expr {($target - $previous)/($value - $previous)}]
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + $share*($t1 - $t0) - $step_time}]
        }
    }
    error "the response never covers 63% of its change after $step_time s"
}

# Mean of the samples between two times
proc ::model::mean_between {times values from to} {
    set total 0.0
    set count 0
    foreach t $times value $values {
        if {$t >= $from && $t <= $to} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to s"
    }
    expr {$total/$count}
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

# "name = value" lines of a log. A name given twice keeps its last value;
# a value that is not a number is kept as text, so that a caller can fail.
proc ::model::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc ::model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        error "figure $name is not a number: '$value'"
    }
    expr {double($value)}
}

# Phasor lines of the model bench: tag, code, frequency, then source, pin
# and output as re im pairs
proc ::model::phasors {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "phasor *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != 9} {
            error "garbled phasor line: '$line'"
        }
        foreach field [lrange $fields 1 end] {
            if {![is_number $field]} {
                error "garbled phasor line: '$line'"
            }
        }
        lassign $fields tag code freq sre sim pre pim ore oim
        lappend found [dict create tag $tag code $code freq $freq \
                           source [list $sre $sim] pin [list $pre $pim] out [list $ore $oim]]
    }
    return $found
}

# Gain and two-tone phasors of a model run for each mode suffix ("" for
# high gain, _low for low gain). Returns a dict per suffix with gain, the
# carrier phasor, and tones, the four two-tone phasors keyed by frequency.
# Every mode needs exactly one gain phasor and four tones.
proc ::model::run_phasors {text suffixes} {
    set result [dict create]
    foreach suffix $suffixes {
        dict set result $suffix [dict create gain {} tones {}]
    }
    foreach item [phasors $text] {
        set tag [dict get $item tag]
        foreach suffix $suffixes {
            if {$tag eq "gain$suffix"} {
                if {[dict get $result $suffix gain] ne ""} {
                    error "two gain$suffix phasors"
                }
                dict set result $suffix gain $item
            } elseif {$tag eq "twotone$suffix"} {
                dict set result $suffix tones [dict get $item freq] $item
            }
        }
    }
    foreach suffix $suffixes {
        if {[dict get $result $suffix gain] eq ""} {
            error "no gain$suffix phasor"
        }
        set count [dict size [dict get $result $suffix tones]]
        if {$count != 4} {
            error "$count twotone$suffix phasors, not 4"
        }
    }
    return $result
}

# Output of the two-tone phasor nearest a frequency, within 1 Hz
proc ::model::tone_out {tones freq} {
    dict for {key item} $tones {
        if {abs($key - $freq) < 1.0} {
            return [dict get $item out]
        }
    }
    error "no two-tone phasor at $freq Hz"
}

# Gain of a phasor, output over pin, in dB
proc ::model::phasor_gain_db {item} {
    db20 [expr {[cabs [dict get $item out]]/[cabs [dict get $item pin]]}]
}

# Tank centres that a model run prints as "TAG CODE HZ", codes 0 to 15
proc ::model::centres {text tag} {
    set found [dict create]
    foreach {line code value} [regexp -all -inline -line "^$tag (\\S+) (\\S+)\$" $text] {
        if {![string is integer -strict $code] || ![is_number $value]} {
            error "garbled centre line: '$line'"
        }
        if {[dict exists $found $code]} {
            error "two $tag lines for code $code"
        }
        dict set found $code [expr {double($value)}]
    }
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $found $code]} {
            error "no $tag line for code $code"
        }
        lappend values [dict get $found $code]
    }
    return $values
}

# Figures NAME0 to NAME15 of a log as a list
proc ::model::code_figures {figures name} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [figure $figures $name$code]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Every value keeps a point or an exponent: a bare 2440000000 would be read
# as a 32-bit integer and wrap.
proc ::model::svh_number {value} {
    set text [format %.10g $value]
    if {![regexp {[.eE]} $text]} {
        append text .0
    }
    return $text
}

proc ::model::svh_real {name value} {
    format "localparam real %-18s = %s;" $name [svh_number $value]
}
