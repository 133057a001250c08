# ============================================================================
# drc.tcl                    Magic's own DRC count of one drawn cell
# ============================================================================
# CELL=dulna_bank magic -dnull -noconsole -rcfile <kit magicrc> layout/drc.tcl
#
# Reads the Magic view that the layout script writes beside the GDS.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    fail "CELL is not set"
}
set cell $env(CELL)
set folder build/layout/$cell
if {![file isfile $folder/$cell.mag]} {
    fail "$cell: no Magic view at $folder/$cell.mag; run make layout"
}

cd $folder
load $cell
select top cell
set bounds [box values]
if {[lindex $bounds 2] <= [lindex $bounds 0] || [lindex $bounds 3] <= [lindex $bounds 1]} {
    fail "$cell: the Magic view is empty"
}

drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if {![string is integer -strict $count]} {
    fail "$cell: Magic gave no DRC count"
}
foreach {rule boxes} [drc listall why] {
    puts "$cell: [llength $boxes] x $rule"
}
puts "$cell: magic_drc_errors = $count"
quit -noprompt
