# ============================================================================
# plots.tcl                  datasheet curves: runs, then gnuplot
# ============================================================================
# Runs doc/plots/plots.toml through signoff sim (outside CI), then draws the
# curves of the datasheet into doc/plots/*.png with gnuplot.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set out [file join build plots]
set spec [file join $out spec]
set temperatures {tt_m40 -40 tt_0 0 tt 27 tt_60 60 tt_105 105}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    return $path
}

# Value printed as "name = number" in a run log
proc printed {log name} {
    set handle [open [need $log]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "$log prints no number for $name"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

file delete -force $out
set corners [join [dict keys $temperatures] ,]
if {[catch {exec signoff sim doc/plots/plots.toml curves --corner $corners -j 3 --out $out >@ stdout 2>@ stderr}]} {
    fail "the curve runs failed; see $spec"
}
set trace_out [file join build plots_trace]
file delete -force $trace_out
if {[catch {exec signoff sim doc/plots/plots.toml caltrace --corner tt --samples 0 --out $trace_out >@ stdout 2>@ stderr}]} {
    fail "the calibration trace run failed; see $trace_out"
}

set curves [file join $spec curves tt]
set code [printed [file join $curves run.log] code]
set trace [need [file join $trace_out spec caltrace tt caltrace.dat]]
for {set k 0} {$k < 16} {incr k} {
    need [file join $curves gain_code_$k.dat]
}
need [file join $curves gain_low.dat]

# Gain and noise figure against temperature
set table [file join $out temperature.dat]
set handle [open $table w]
puts $handle "# temperature_c gain_db nf_db"
foreach {corner temperature} $temperatures {
    set log [file join $spec curves $corner run.log]
    puts $handle "$temperature [printed $log gain_db] [printed $log nf_db]"
}
close $handle

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

set common {
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key outside right
}

set script [file join $out plots.gp]
set handle [open $script w]
puts $handle $common
puts $handle "set output 'doc/plots/gain_codes.png'"
puts $handle "set title 'Gain at every code, tt, 1.2 V, 27 C, extracted core'"
puts $handle "set xlabel 'Frequency (GHz)'"
puts $handle "set ylabel 'Gain, pin to mixer input (dB)'"
puts $handle "set key outside right font ',8'"
# One colour a code, on a ramp from blue (code 0) to red (code 15)
set lines {}
for {set k 0} {$k < 16} {incr k} {
    set colour [format #%02x%02x%02x [expr {round(255*$k/15.0)}] 40 [expr {round(255*(15 - $k)/15.0)}]]
    lappend lines "'$curves/gain_code_$k.dat' skip 1 using (\$1/1e9):2 with lines lc rgb '$colour' title 'code $k'"
}
puts $handle "plot [join $lines {, }]"
puts $handle "set output 'doc/plots/gain_modes.png'"
puts $handle "set title 'Gain in both modes at code $code, tt, 1.2 V, 27 C, extracted core'"
puts $handle "set key inside top right font ',10'"
puts $handle "plot '$curves/gain_code_$code.dat' skip 1 using (\$1/1e9):2 with lines title 'High gain', '$curves/gain_low.dat' skip 1 using (\$1/1e9):2 with lines title 'Low gain'"
puts $handle "set output 'doc/plots/s11_nf.png'"
puts $handle "set title 'S11 and noise figure at code $code, tt, 1.2 V, 27 C, extracted core'"
puts $handle "set key inside top left font ',10'"
puts $handle "set ylabel 'S11 (dB)'"
puts $handle "set y2label 'Noise figure (dB)'"
puts $handle "set y2tics"
puts $handle "set ytics nomirror"
puts $handle "plot '$curves/s11.dat' skip 1 using (\$1/1e9):2 with lines title 'S11', '$curves/nf.dat' skip 1 using (\$1/1e9):2 axes x1y2 with lines title 'Noise figure'"
puts $handle "set output 'doc/plots/temperature.png'"
puts $handle "set title 'Gain and noise figure at 2.44 GHz, tt, 1.2 V, calibrated code, extracted core'"
puts $handle "set xlabel 'Temperature (C)'"
puts $handle "set ylabel 'Gain (dB)'"
puts $handle "plot '$table' using 1:2 with linespoints title 'Gain', '$table' using 1:3 axes x1y2 with linespoints title 'Noise figure'"
puts $handle "set output 'doc/plots/caltrace.png'"
puts $handle "set title 'Start-up calibration, tt, 1.2 V, 27 C, extracted core, logic in d_cosim'"
puts $handle "set xlabel 'Time (ns)'"
puts $handle "set ylabel 'VDET and VBEST (mV)'"
puts $handle "set y2label 'Code'"
puts $handle "set y2range \[-1:16\]"
puts $handle "plot '$trace' skip 1 using (\$1*1e9):3 with lines title 'VDET', '$trace' skip 1 using (\$1*1e9):4 with lines title 'VBEST', '$trace' skip 1 using (\$1*1e9):2 axes x1y2 with steps title 'Code'"
close $handle

if {[catch {exec gnuplot $script >@ stdout 2>@ stderr}]} {
    fail "gnuplot failed on $script"
}
puts "plots: gain_codes.png gain_modes.png s11_nf.png temperature.png caltrace.png in doc/plots"
