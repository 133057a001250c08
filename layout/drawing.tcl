# ============================================================================
# drawing.tcl                shared drawing procedures of the layout scripts
# ============================================================================
# Sourced by layout/dulna_input.tcl and layout/dulna_bank.tcl. Coordinates
# are in um and snap to the 5 nm grid.

proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Every device is drawn by the kit's own generator with its lower left corner
# at (x, y). A generator error is only printed by Magic, so an empty cell stops
# the script here.
proc place {device name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set drawn [box values]
    select clear
    if {[lindex $drawn 2] <= [lindex $drawn 0] || [lindex $drawn 3] <= [lindex $drawn 1]} {
        puts stderr "error: $device $name was not drawn"
        exit 1
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

proc via {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# The Magic view is kept beside the GDS for Magic's own DRC (make drc), which
# reads the generated devices wrongly from GDS.
proc write_cell {name} {
    select top cell
    puts "$name: [box values] um"
    file mkdir build/layout/$name
    cd build/layout/$name
    writeall force
    cd ../../..
    gds write build/layout/$name.gds
}
