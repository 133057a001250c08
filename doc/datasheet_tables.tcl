# ============================================================================
# datasheet_tables.tcl       electrical characteristics from signoff values
# ============================================================================
# Usage: tclsh doc/datasheet_tables.tcl [-table main|modes] RUN VIEW=values.csv ...
# Writes an RST table to stdout: least, typical (tt) and greatest value of
# each row over the corners, one line per row and view. RUN names the run
# that made the values and goes into the first lines of the output.

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Rows of the tables
# ----------------------------------------------------------------------------
# row name, parameter, unit, decimals, limit text, and "tt" for a row that
# is set at the typical corner alone. The main table holds the
# specification's rows, the modes table the gain step and power-down.
set tables(main) {
    {gain        "Voltage gain at 2.44 GHz, calibrated code"       dB    2 "11 min"}
    {s11         "S11, 2.400 to 2.4835 GHz, worst in band"         dB    2 "-8 max (-10 stretch)"}
    {nf          "Noise figure at 2.44 GHz"                        dB    2 "6 max"}
    {ripple      "Gain ripple, 2.400 to 2.4835 GHz"                dB    2 "3 max"}
    {stability   "Rollett K, least from 0.1 to 10 GHz"             ""    2 "1 min"}
    {power       "Supply power, calibration idle"                  mW    2 "6 max" tt}
    {function    "Transient gain after calibration"                dB    2 "11 min"}
    {fc_error    "Centre of the calibrated code from 2.44 GHz"     %     2 "2 max"}
    {fc_spread   "Centre of the reset code from 2.44 GHz"          %     2 ""}
    {cal_time    "Calibration time from enable"                    ns    1 "1200 max"}
    {tune_up     "Tuning range above 2.44 GHz, code 0"             %     2 "6 min" tt}
    {tune_down   "Tuning range below 2.44 GHz, code 15"            %     2 "6 min" tt}
    {model_gain  "Model gain against transistors"                  dB    3 "1 max"}
    {iip3        "Input IP3 (model)"                               dBm   1 "-10 min (stretch)"}
}
set tables(modes) {
    {gain                 "High gain: voltage gain at 2.44 GHz"                dB  2 "11 min"}
    {nf                   "High gain: noise figure"                            dB  2 "6 max"}
    {s11                  "High gain: S11 in band"                             dB  2 "-8 max"}
    {p1db_high            "High gain: input 1 dB compression"                  dBm 1 ""}
    {m1_vds               "High gain: M1 drain-source voltage"                 V   3 "0.15 min"}
    {power_budget         "High gain: supply power, calibration idle"          mW  2 "3.5 max" tt}
    {gain_low             "Low gain: voltage gain at 2.44 GHz"                 dB  2 ""}
    {gain_step            "Low gain: gain step"                                dB  2 "10 to 14"}
    {centre_low           "Low gain: centre against high gain"                 %   2 "0.5 max"}
    {nf_low               "Low gain: noise figure"                             dB  2 "18 max"}
    {s11_low              "Low gain: S11 in band"                              dB  2 "-10 max"}
    {stability_low        "Low gain: Rollett K, every code"                    ""  1 "1 min"}
    {p1db_low             "Low gain: input 1 dB compression"                   dBm 1 "-10 min"}
    {m1_vds_low           "Low gain: M1 drain-source voltage"                  V   3 "0.15 min"}
    {power_low            "Low gain: supply power, calibration idle"           mW  2 "3.5 max" tt}
    {mode_to_low          "Gain error 100 ns after gain_low rises"             dB  2 "0.5 max"}
    {mode_to_high         "Gain error 100 ns after gain_low falls"             dB  2 "0.5 max"}
    {mode_iref_low        "iref move after gain_low rises"                     mV  1 "30 max"}
    {mode_iref_high       "iref move after gain_low falls"                     mV  1 "30 max"}
    {pd_current_reset     "Power-down: current, done low"                      uA  2 "5 max"}
    {pd_current_after_cal "Power-down: current after a calibration"            uA  2 "5 max"}
    {pd_current_override  "Power-down: current under override"                 uA  2 "5 max"}
    {wake_up              "Power-down: gain error 1 us after pd falls"         dB  2 "0.5 max"}
    {front_end_idle       "Calibration front end after done"                   uA  1 "20 max"}
}

proc fail {message} {
    puts stderr "error: $message"
    exit 2
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
# Only corner values count. Mismatch samples (a where with a slash or a
# sample word) are left to their own rows.
proc read_values {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail "$path: value '$value' of $row at $where is no number"
        }
        if {[string match "*/*" $where] || [string match "*sample*" $where]} {
            continue
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# least, value at tt (or "" when tt is absent), greatest
proc spread {pairs} {
    set least ""
    set greatest ""
    set typical ""
    foreach pair $pairs {
        lassign $pair where value
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
        if {$where eq "tt"} {
            set typical $value
        }
    }
    list $least $typical $greatest
}

proc figure {value decimals} {
    if {$value eq ""} {
        return "-"
    }
    format "%.${decimals}f" $value
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set table main
if {[lindex $argv 0] eq "-table"} {
    set table [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![info exists tables($table)]} {
        fail "no table '$table'; the tables are [join [lsort [array names tables]] {, }]"
    }
}
if {[llength $argv] < 2} {
    fail "usage: tclsh doc/datasheet_tables.tcl \[-table main|modes\] RUN VIEW=values.csv ..."
}
set rows $tables($table)
set run [lindex $argv 0]
set views {}
foreach argument [lrange $argv 1 end] {
    if {![regexp {^([^=]+)=(.+)$} $argument -> view path]} {
        fail "argument '$argument' is not VIEW=values.csv"
    }
    lappend views $view [read_values $path]
}

puts ".. Generated by doc/datasheet_tables.tcl from $run. Do not edit."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts "   :widths: 34 12 9 9 9 7 16"
puts ""
puts "   * - Parameter"
puts "     - View"
puts "     - Min"
puts "     - Typ"
puts "     - Max"
puts "     - Unit"
puts "     - Limit"
set printed 0
foreach entry $rows {
    lassign $entry row parameter unit decimals limit only
    foreach {view values} $views {
        if {![dict exists $values $row]} {
            continue
        }
        lassign [spread [dict get $values $row]] least typical greatest
        if {$only eq "tt"} {
            set least ""
            set greatest ""
        }
        puts "   * - $parameter"
        puts "     - $view"
        puts "     - [figure $least $decimals]"
        puts "     - [figure $typical $decimals]"
        puts "     - [figure $greatest $decimals]"
        puts "     - $unit"
        puts "     - $limit"
        incr printed
    }
}
if {$printed == 0} {
    fail "no row of the table has a value"
}
