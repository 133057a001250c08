# ============================================================================
# dulna_input.tcl            drawn common-gate input stage
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dulna_input.tcl
#
# Coordinates are in um, with the origin at the lower left corner of the
# finger row. Run from the project's root, so the GDS lands in build/layout.
# Magic leaves EXTBlock off rppd, so layout/extblock.py must be run on the
# GDS afterwards (make layout does both).

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The generator's w is one finger. The column and gate bar offsets typed
# below are those of the kit's generator for these sizes, measured from each
# instance's lower left corner.
set row_pitch     0.68
set row_gap       0.38
set half_fingers  25
set cascode_pitch 0.51
set segment_gap   0.30
set switch_pitch  0.51
set diode_pitch   4.38
set diode_fingers 24
set decap_pitch   2.38
set decap_fingers 24

# M2 segments of four fingers from the west: T always on, S switched onto
# the tank, D into vdd. The order is its own mirror image, so every group
# has its centroid in the middle of the row.
set segments {S D S D T S D D S T D S D S}

# Gate capacitor units, 30 um wide, by group
set unit_length   {cg1 30 cg2 30}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set cascode_y   5.75
set strap_y     4.65
set res_y       -6.5
set diode_x     70.4
set diode_y     -4.25
set vbn_x       40.5
set switch_x    41.8
set switch_y    5.3
set pull_y      0.5
set driver_x    63.9
set driver_y    7.0
set pdb_x       43.0
set pdb_y       -3.9
set pdi_y       -3.0
set west_edge   -9.9
set ring_west   -9.9
set ring_east   178.2
set ring_south  -8.4
set band_y      22.0
set island_y    23.7
set array_x     -9.9
set array_y     26.9
set mim_side    31.2
set mim_pitch   31.3
set group_gap   1.0
set decap_x     86.0
set decap_y     24.4

# Lanes north of the M2 row, bottom and top: M2's three gate nets on Metal1
# and Metal2, gl on Metal2 alone
set lane_tank   {16.6 18.1}
set lane_iref   {18.4 19.4}
set lane_dump   {19.7 21.2}
set lane_gl     {21.5 21.9}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source layout/drawing.tcl

proc span {fingers pitch} {
    expr {$fingers * $pitch + 0.3}
}

# Centre of a finger's source or drain column; column 0 is a drain
proc column {left index pitch} {
    expr {$left + 0.15 + $index * $pitch}
}

proc lane {name x1 x2 {layers {metal1 metal2}}} {
    lassign [set ::lane_$name] y1 y2
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
    if {[llength $layers] > 1} {
        rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Via from a Metal3 column down to a lane's Metal2
proc lane_via {name x} {
    lassign [set ::lane_$name] y1 y2
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

proc lane_top {name} {
    lindex [set ::lane_$name] 1
}

# Via stack whose inner metals run 0.1 um past its ends (V2.c1 and alike)
proc stack {vias x1 y1 x2 y2} {
    set inner {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    foreach layer $vias {
        rect $layer $x1 $y1 $x2 $y2
        if {$layer ne [lindex $vias end]} {
            rect [dict get $inner $layer] $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
        }
    }
}

drc off
cellname create dulna_input
load dulna_input

# ----------------------------------------------------------------------------
# Finger row: dummy, M1 west half, M3, M1 east half, dummy
# ----------------------------------------------------------------------------
# Gates are contacted at the south edge so that the drains can rise to the
# cascode strap. The dummies are contacted at the north edge instead, which
# keeps their ties clear of the vbn gate bar; they sit 0.19 um higher so that
# every finger's diffusion lines up. A lone dummy's Metal2 gate pad is under
# the minimum area (M2.d), so it is left out (viagate 0). The cascode columns
# stay on Metal1 (viadrn 0 here, viasrc 0 on M2), which halved the wiring
# capacitance from casc to tank and to rfin.
set half_w  [span $half_fingers $row_pitch]
set dummy_w [span 1 $row_pitch]

set west_dummy 0.0
set m1a_x [expr {$west_dummy + $dummy_w + $row_gap}]
set m3_x  [expr {$m1a_x + $half_w + $row_gap}]
set m1b_x [expr {$m3_x + $dummy_w + $row_gap}]
set east_dummy [expr {$m1b_x + $half_w + $row_gap}]
set m1a_end [expr {$m1a_x + $half_w}]
set m1b_end [expr {$m1b_x + $half_w}]

place sg13_lv_nmos dummy_w $west_dummy 0.19 w 4 l 0.3 nf 1 topc 1 botc 0 viagate 0
place sg13_lv_nmos m1a $m1a_x 0 w 4 l 0.3 nf $half_fingers conn_gates 1 topc 0 botc 1 viadrn 0
place sg13_lv_nmos m3  $m3_x  0 w 4 l 0.3 nf 1 topc 0 botc 1
place sg13_lv_nmos m1b $m1b_x 0 w 4 l 0.3 nf $half_fingers conn_gates 1 topc 0 botc 1 viadrn 0
place sg13_lv_nmos dummy_e $east_dummy 0.19 w 4 l 0.3 nf 1 topc 1 botc 0 viagate 0

# vbn gate bar across both halves and M3
via {metal1 metal2} [expr {$m1a_end - 0.15}] 0.05 [expr {$m1b_x + 0.15}] 0.25

# M1 drains rise to the cascode strap, sources go up to the rfin strap
foreach left [list $m1a_x $m1b_x] {
    for {set index 0} {$index <= $half_fingers} {incr index} {
        set x [column $left $index $row_pitch]
        if {$index % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] 4.2 [expr {$x + 0.13}] [expr {$strap_y + 0.05}]
        } else {
            via {via2 via3} [expr {$x - 0.1}] 0.8 [expr {$x + 0.1}] 3.9
            rect metal3 [expr {$x - 0.1}] 0.7 [expr {$x + 0.1}] 4.0
        }
    }
}

# M3 diode: drain onto the gate bar, source down to the replica
set m3_drain  [column $m3_x 0 $row_pitch]
set m3_source [column $m3_x 1 $row_pitch]
rect metal1 [expr {$m3_drain - 0.13}] 0.05 [expr {$m3_drain + 0.13}] 0.5
rect via2 [expr {$m3_source - 0.1}] 0.6 [expr {$m3_source + 0.1}] 4.1
rect metal3 [expr {$m3_source - 0.1}] -0.9 [expr {$m3_source + 0.1}] 4.2

# Dummies: drain, source and gate joined and tied to the south ring
foreach left [list $west_dummy $east_dummy] {
    rect metal1 [expr {$left + 0.02}] 4.2 [expr {$left + $dummy_w - 0.02}] 4.695
    rect metal1 [expr {$left + 0.02}] $ring_south [expr {$left + $dummy_w - 0.02}] 0.5
}

# ----------------------------------------------------------------------------
# Cascode node
# ----------------------------------------------------------------------------
set strap_top [expr {$strap_y + 1.0}]
foreach layer {metal1 metal2} {
    rect $layer [expr {$m1a_x + 0.02}] $strap_y [expr {$m1b_end - 0.02}] $strap_top
}
rect via1 [expr {$m1a_x + 0.2}] [expr {$strap_y + 0.1}] [expr {$m1b_end - 0.2}] [expr {$strap_top - 0.1}]

# ----------------------------------------------------------------------------
# M2 row above M1
# ----------------------------------------------------------------------------
# Gates are contacted at the north edge, so the sources drop straight onto
# the cascode strap. Tank drains rise to the tank strap, and dump drains run
# on north past the gate lanes to the vdd bus. Each segment's gate bar meets
# its lane through two Metal3 jumpers over its source columns.
set segment_w [span 4 $cascode_pitch]
set row_w     [expr {[llength $segments] * ($segment_w + $segment_gap) - $segment_gap}]
set row_west  [expr {($m1a_x + $m1b_end - $row_w) / 2.0}]
set row_east  [expr {$row_west + $row_w}]
set gate_y    [expr {$cascode_y + 10.3}]
set vdd_y     [lane_top gl]

set index 0
foreach group $segments {
    set left [expr {$row_west + $index * ($segment_w + $segment_gap)}]
    place sg13_lv_nmos m2[string tolower $group]$index $left $cascode_y \
        w 10 l 0.13 nf 4 conn_gates 1 topc 1 botc 0 viasrc 0
    set gate_lane [dict get {T iref S tank D dump} $group]
    for {set finger 0} {$finger <= 4} {incr finger} {
        set x [column $left $finger $cascode_pitch]
        if {$finger % 2 == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$strap_top - 0.05}] [expr {$x + 0.13}] [expr {$cascode_y + 0.35}]
            rect via2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$gate_y + 0.2}]
            rect metal3 [expr {$x - 0.1}] [expr {$gate_y - 0.05}] [expr {$x + 0.1}] [lane_top $gate_lane]
            lane_via $gate_lane $x
        } elseif {$group eq "D"} {
            rect via2 [expr {$x - 0.1}] [expr {$cascode_y + 0.55}] [expr {$x + 0.1}] [expr {$cascode_y + 9.85}]
            rect metal3 [expr {$x - 0.1}] [expr {$cascode_y + 0.45}] [expr {$x + 0.1}] [expr {$vdd_y - 0.05}]
            rect via3 [expr {$x - 0.1}] [expr {[lindex $lane_iref 0] + 0.1}] [expr {$x + 0.1}] [expr {$vdd_y - 0.15}]
        } else {
            via {via2 via3} [expr {$x - 0.1}] [expr {$cascode_y + 0.55}] [expr {$x + 0.1}] [expr {$cascode_y + 9.85}]
            rect metal3 [expr {$x - 0.1}] [expr {$cascode_y + 0.45}] [expr {$x + 0.1}] [expr {$cascode_y + 9.95}]
        }
    }
    incr index
}

# ----------------------------------------------------------------------------
# Gain switches
# ----------------------------------------------------------------------------
# XSTP and XSDP share one n-well on iref, tied by a strip between them.
# Their gates are contacted at the south edge, facing the gate bars of the
# pull-downs XSTN and XSDN, whose drain columns line up with theirs. The
# drains run on Metal3 from the pull-downs over the switches up to their
# lanes, and the sources reach a Metal4 plate that rises to the CG2 island.
set switch_w  [span 16 $switch_pitch]
set well_w    [expr {$switch_w + 0.62}]
set tie_x     [expr {$switch_x + $well_w + 0.8}]
set dump_x    [expr {$switch_x + $well_w + 1.6}]
set switch_end [expr {$dump_x + $well_w}]
set iref_x    $tie_x

foreach {name left gate_lane} [list stp $switch_x tank sdp $dump_x dump] {
    place sg13_lv_pmos $name $left $switch_y w 10 l 0.13 nf 16 conn_gates 1 topc 0 botc 1
    set diffusion [expr {$left + 0.31}]
    for {set finger 0} {$finger <= 16} {incr finger} {
        set x [column $diffusion $finger $switch_pitch]
        if {$finger % 2 == 1} {
            stack {via2 via3} [expr {$x - 0.1}] [expr {$switch_y + 0.6}] [expr {$x + 0.1}] [expr {$switch_y + 10.1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$switch_y + 0.6}] [expr {$x + 0.1}] [expr {$switch_y + 10.1}]
            rect metal3 [expr {$x - 0.1}] [expr {$switch_y + 0.5}] [expr {$x + 0.1}] [lane_top $gate_lane]
            lane_via $gate_lane $x
        }
    }

    # Pull-down under the middle of its switch
    set pull_x [expr {[column $diffusion 8 $switch_pitch] - 1.17}]
    place sg13_lv_nmos ${name}n $pull_x $pull_y w 4 l 0.13 nf 4 conn_gates 1 topc 1 botc 0 viasrc 0
    for {set finger 0} {$finger <= 4} {incr finger} {
        set x [column $pull_x $finger $switch_pitch]
        if {$finger % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$pull_y + 0.4}] [expr {$x + 0.1}] [expr {$pull_y + 3.95}]
            rect metal3 [expr {$x - 0.1}] [expr {$pull_y + 0.3}] [expr {$x + 0.1}] [expr {$switch_y + 0.6}]
        } else {
            rect metal1 [expr {$x - 0.13}] $ring_south [expr {$x + 0.13}] [expr {$pull_y + 0.5}]
        }
    }
    via {metal1 metal2} [expr {$pull_x + 0.15}] [expr {$pull_y + 4.3}] [expr {$pull_x + 2.19}] [expr {$switch_y + 0.25}]

    # Gate bars: their via bumps leave notches, so each is filled to one
    # rectangle
    rect metal2 [expr {$pull_x + 0.15}] [expr {$pull_y + 4.255}] [expr {$pull_x + 2.19}] [expr {$switch_y + 0.295}]
    rect metal2 [column $diffusion 0 $switch_pitch] [expr {$switch_y + 0.005}] [column $diffusion 16 $switch_pitch] [expr {$switch_y + 0.295}]
    set lane_end($gate_lane) [expr {[column $diffusion 16 $switch_pitch] + 0.1}]
}

# Shared well and its tie strip
rect nwell [expr {$switch_x + $well_w - 0.1}] [expr {$switch_y + 0.06}] [expr {$dump_x + 0.1}] [expr {$switch_y + 10.68}]
rect metal1 [expr {$tie_x - 0.4}] [expr {$switch_y + 0.6}] [expr {$tie_x + 0.4}] [expr {$switch_y + 10.1}]
rect nsd [expr {$tie_x - 0.3}] [expr {$switch_y + 0.7}] [expr {$tie_x + 0.3}] [expr {$switch_y + 10.0}]
rect nsc [expr {$tie_x - 0.2}] [expr {$switch_y + 0.8}] [expr {$tie_x + 0.2}] [expr {$switch_y + 9.9}]
stack {via1 via2 via3} [expr {$tie_x - 0.3}] [expr {$switch_y + 0.7}] [expr {$tie_x + 0.3}] [expr {$switch_y + 10.0}]

# iref plate over both switches, narrowed to a neck through the band
set plate_top [expr {[lane_top gl] + 0.2}]
rect metal4 $switch_x [expr {$switch_y + 0.4}] $switch_end $plate_top
rect metal4 [expr {$iref_x - 1.5}] $plate_top [expr {$iref_x + 1.5}] [expr {$island_y + 1.6}]
rect metal3 [expr {$iref_x - 1.5}] [expr {$plate_top - 0.3}] [expr {$iref_x + 1.5}] [expr {$island_y + 1.6}]
rect via3 [expr {$iref_x - 1.3}] [expr {$plate_top - 0.2}] [expr {$iref_x + 1.3}] [expr {$island_y - 0.1}]
stack {via2 via3} [expr {$iref_x - 0.2}] [expr {[lindex $lane_iref 0] + 0.15}] [expr {$iref_x + 0.2}] [expr {[lindex $lane_iref 1] - 0.15}]

# ----------------------------------------------------------------------------
# Gain drivers
# ----------------------------------------------------------------------------
# Two inverters in their own vdd well: gain_low to glb, then glb to gl. Each
# gate is joined on Metal1 between the rows and each output rises on Metal3.
# glb reaches XSDP on a Metal2 bar under the rows; gl climbs to its lane and
# comes back down to XSTP west of the switches.
set inverters {}
foreach name {ig ih} {
    set left [expr {$driver_x + [llength $inverters] * 3.0}]
    lappend inverters $left
    place sg13_lv_pmos ${name}p $left $driver_y w 4 l 0.13 nf 2 conn_gates 1 topc 0 botc 1
    place sg13_lv_nmos ${name}n [expr {$left + 0.31}] $pull_y w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viagate 0
    set drain [expr {$left + 0.46}]
    set source [expr {$left + 0.97}]

    # Gate, sources, drains
    rect metal1 [expr {$left + 0.55}] [expr {$pull_y + 4.3}] [expr {$left + 0.85}] [expr {$driver_y + 0.2}]
    rect metal1 [expr {$source - 0.13}] $ring_south [expr {$source + 0.13}] [expr {$pull_y + 0.5}]
    rect metal1 [expr {$source - 0.13}] [expr {$driver_y + 4.2}] [expr {$source + 0.13}] [expr {$driver_y + 5.3}]
    foreach x [list $drain [expr {$left + 1.48}]] {
        rect via2 [expr {$x - 0.1}] [expr {$driver_y + 0.6}] [expr {$x + 0.1}] [expr {$driver_y + 4.15}]
        rect metal3 [expr {$x - 0.1}] [expr {$driver_y + 0.5}] [expr {$x + 0.1}] [expr {$driver_y + 4.5}]
    }
    rect metal3 [expr {$drain - 0.1}] [expr {$driver_y + 4.2}] [expr {$left + 1.58}] [expr {$driver_y + 4.5}]
    rect via2 [expr {$drain - 0.1}] [expr {$pull_y + 0.4}] [expr {$drain + 0.1}] [expr {$pull_y + 3.95}]
}
lassign $inverters first second
set glb_x [expr {$first + 0.46}]
set gl_x  [expr {$second + 0.46}]
set glb_top [expr {$driver_y + 4.5}]
rect metal3 [expr {$glb_x - 0.1}] [expr {$pull_y + 0.3}] [expr {$glb_x + 0.1}] $glb_top
rect metal3 [expr {$gl_x - 0.1}] [expr {$pull_y + 0.3}] [expr {$gl_x + 0.1}] [lane_top gl]

# glb bar to XSDP and the second inverter's gate
rect metal2 [expr {$switch_end - 0.65}] [expr {$switch_y + 0.005}] [expr {$second + 0.95}] [expr {$switch_y + 0.295}]
rect via2 [expr {$glb_x - 0.1}] [expr {$switch_y + 0.05}] [expr {$glb_x + 0.1}] [expr {$switch_y + 0.25}]
rect via1 [expr {$second + 0.6}] [expr {$switch_y + 0.05}] [expr {$second + 0.8}] [expr {$switch_y + 0.25}]

# gl down to XSTP, west of the switches
set gl_west [expr {$switch_x - 0.3}]
rect metal3 [expr {$gl_west - 0.15}] [expr {$switch_y}] [expr {$gl_west + 0.15}] [lane_top gl]
rect via2 [expr {$gl_west - 0.1}] [expr {$switch_y + 0.05}] [expr {$gl_west + 0.1}] [expr {$switch_y + 0.25}]
rect metal2 [expr {$gl_west - 0.15}] [expr {$switch_y + 0.005}] [expr {$switch_x + 0.6}] [expr {$switch_y + 0.295}]
lane_via gl $gl_west
lane_via gl $gl_x

# Well, tie rail and vdd riser
set rail_y [expr {$driver_y + 5.2}]
set driver_east [expr {$second + 2.4}]
rect nwell [expr {$driver_x - 0.4}] [expr {$driver_y - 0.1}] [expr {$driver_east + 0.3}] [expr {$rail_y + 1.4}]
rect metal1 [expr {$driver_x - 0.2}] $rail_y $driver_east [expr {$rail_y + 1.0}]
rect nsd $driver_x [expr {$rail_y + 0.2}] [expr {$driver_east - 0.2}] [expr {$rail_y + 0.8}]
rect nsc [expr {$driver_x + 0.1}] [expr {$rail_y + 0.3}] [expr {$driver_east - 0.3}] [expr {$rail_y + 0.7}]
set vdd_x [expr {$driver_east - 0.5}]
stack {via1 via2 via3} [expr {$vdd_x - 0.2}] [expr {$rail_y + 0.2}] [expr {$vdd_x + 0.2}] [expr {$rail_y + 0.8}]
rect metal4 [expr {$vdd_x - 0.3}] $rail_y [expr {$vdd_x + 0.3}] [lane_top gl]

# ----------------------------------------------------------------------------
# Power-down pull-downs
# ----------------------------------------------------------------------------
# XPDB sits on the vbn bus beside the mirror, XPDI under the iref tie, whose
# plate takes its drain. pd joins their gates under the switch row.
set pdi_x [expr {$tie_x - 0.35}]
place sg13_lv_nmos pdb $pdb_x $pdb_y w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0
place sg13_lv_nmos pdi $pdi_x $pdi_y w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0
foreach {left bottom} [list $pdb_x $pdb_y $pdi_x $pdi_y] {
    set x [expr {$left + 0.66}]
    rect metal1 [expr {$x - 0.13}] $ring_south [expr {$x + 0.13}] [expr {$bottom + 0.5}]
}

# XPDB's drain onto the vbn bus, XPDI's up to the iref plate
rect metal2 [expr {$pdb_x + 0.05}] [expr {$diode_y - 0.5}] [expr {$pdb_x + 0.25}] [expr {$pdb_y + 0.5}]
set pdi_drain [expr {$pdi_x + 0.15}]
rect via2 [expr {$pdi_drain - 0.1}] [expr {$pdi_y + 0.4}] [expr {$pdi_drain + 0.1}] [expr {$pdi_y + 3.95}]
rect metal3 [expr {$pdi_drain - 0.1}] [expr {$pdi_y + 0.3}] [expr {$pdi_drain + 0.1}] [expr {$switch_y + 0.8}]
rect metal4 [expr {$pdi_drain - 0.1}] [expr {$switch_y - 0.4}] [expr {$pdi_drain + 0.3}] [expr {$switch_y + 0.8}]
rect via3 [expr {$pdi_drain - 0.1}] [expr {$switch_y - 0.3}] [expr {$pdi_drain + 0.1}] [expr {$switch_y + 0.7}]

# pd
set pd_x [expr {$pdi_x - 2.3}]
set pd_y [expr {$pdb_y + 2.255}]
rect metal2 [expr {$pdb_x + 0.305}] $pd_y [expr {$pd_x + 0.3}] [expr {$pd_y + 0.29}]
rect metal2 $pd_x $pd_y [expr {$pd_x + 0.3}] [expr {$pdi_y + 4.545}]
rect metal2 $pd_x [expr {$pdi_y + 4.255}] [expr {$pdi_x + 0.505}] [expr {$pdi_y + 4.545}]

# ----------------------------------------------------------------------------
# Replica resistor under M3
# ----------------------------------------------------------------------------
set m3_centre [expr {$m3_x + $dummy_w / 2.0}]
place rppd r3 [expr {$m3_centre - 1.0}] $res_y w 2 l 5 bar 0 guard 0
set res_top [expr {$res_y + 5.67}]
rect metal3 [expr {$m3_source - 0.4}] [expr {$res_top - 0.25}] [expr {$m3_source + 0.4}] [expr {$res_top + 0.25}]
rect via2 [expr {$m3_source - 0.3}] [expr {$res_top - 0.15}] [expr {$m3_source + 0.3}] [expr {$res_top + 0.15}]
rect metal1 [expr {$m3_centre - 0.5}] $ring_south [expr {$m3_centre + 0.5}] [expr {$res_y + 0.2}]

# ----------------------------------------------------------------------------
# M4, east of the drivers
# ----------------------------------------------------------------------------
# The generator's Metal2 gate bar at 4 um gate length comes 0.15 um from the
# column ends (M2.b), so the gate bar is left on Metal1 alone (viagate 0).
set diode_end [expr {$diode_x + [span $diode_fingers $diode_pitch]}]
place sg13_lv_nmos m4 $diode_x $diode_y w 20 l 4 nf $diode_fingers conn_gates 1 topc 1 botc 0 viagate 0

set bar_y [expr {$diode_y + 20.32}]
for {set index 0} {$index <= $diode_fingers} {incr index} {
    set x [column $diode_x $index $diode_pitch]
    if {$index % 2 == 0} {
        rect metal1 [expr {$x - 0.15}] [expr {$diode_y + 20.0}] [expr {$x + 0.15}] [expr {$bar_y + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$diode_y - 0.25}] [expr {$x + 0.1}] [expr {$diode_y + 0.4}]
    }
}
rect metal1 [expr {$diode_x + 0.3}] [expr {$bar_y - 0.025}] [expr {$diode_end - 0.3}] [lindex $lane_iref 1]

# ----------------------------------------------------------------------------
# Gate lanes
# ----------------------------------------------------------------------------
# iref runs on east over M4, whose gate bar it joins along its length
set lane_west [expr {$row_west + 0.4}]
lane iref $lane_west [expr {$diode_end - 0.3}]
lane tank $lane_west $lane_end(tank)
lane dump $lane_west $lane_end(dump)
lane gl   [expr {$gl_west - 0.15}] [expr {$gl_x + 0.1}] metal2

# ----------------------------------------------------------------------------
# vbn: M4 sources, gate bar, XPDB, CG1
# ----------------------------------------------------------------------------
set vbn_west [expr {$m1b_x + 0.5}]
rect metal2 [expr {$vbn_x - 0.5}] [expr {$diode_y - 1.05}] $diode_end [expr {$diode_y - 0.15}]
rect metal2 $vbn_west [expr {$diode_y - 1.05}] [expr {$vbn_x + 0.5}] -0.5
rect metal2 $vbn_west -0.5 [expr {$m1b_end - 0.15}] 0.25
rect metal3 [expr {$vbn_x - 0.5}] [expr {$diode_y - 0.9}] [expr {$vbn_x + 0.5}] [expr {$island_y + 1.6}]
rect metal4 [expr {$vbn_x - 0.5}] -1.4 [expr {$vbn_x + 0.5}] [expr {$island_y + 1.6}]
rect via2 [expr {$vbn_x - 0.4}] [expr {$diode_y - 0.8}] [expr {$vbn_x + 0.4}] -0.8
rect via3 [expr {$vbn_x - 0.4}] -1.2 [expr {$vbn_x + 0.4}] [expr {$island_y - 0.1}]

# The gate bar is 0.2 um tall. Fed from its east end, its resistance in
# series with CG1 cost 0.8% of y21 at ss_hot, so a bus under each half feeds
# it along its whole length. The bus crosses under M3 on Metal4.
set bus_west [expr {$m1a_x + 0.15}]
set bus_mid  [expr {$m3_x - 0.85}]
rect metal2 $bus_west -1.4 $bus_mid 0.25
rect metal3 $bus_west -1.4 $bus_mid -0.2
rect via2 [expr {$bus_west + 0.2}] -1.2 [expr {$bus_mid - 0.2}] -0.4
rect metal3 $vbn_west -1.4 [expr {$vbn_x + 0.5}] -0.2
rect via2 [expr {$vbn_west + 0.2}] -1.25 [expr {$vbn_x - 0.8}] -0.65
rect metal4 [expr {$bus_mid - 0.65}] -1.4 [expr {$vbn_west + 0.5}] -0.2
rect via3 [expr {$bus_mid - 0.55}] -1.2 [expr {$bus_mid - 0.1}] -0.4
rect via3 [expr {$vbn_west + 0.1}] -1.2 [expr {$vbn_west + 0.4}] -0.4

# ----------------------------------------------------------------------------
# RF straps and the vdd bus
# ----------------------------------------------------------------------------
# rfin over the M1 row and tank over M2, each on Metal4, Metal5 and
# TopMetal1 out to the west edge. The dump drains meet a vdd bus on Metal4
# over the lanes, which goes on to the drivers on Metal5.
foreach {y1 y2} [list 0.7 4.0 [expr {$cascode_y + 0.45}] [expr {$cascode_y + 9.95}]] {
    foreach layer {metal4 metal5 metal6} {
        rect $layer $west_edge $y1 [expr {$row_east - 0.02}] $y2
    }
    rect via4 [expr {$west_edge + 0.2}] [expr {$y1 + 0.2}] [expr {$row_east - 0.2}] [expr {$y2 - 0.2}]
    rect via5 [expr {$west_edge + 0.4}] [expr {$y1 + 0.4}] [expr {$row_east - 0.4}] [expr {$y2 - 0.4}]
}

set vdd_bottom [lindex $lane_iref 0]
rect metal4 $lane_west $vdd_bottom [expr {$vbn_x - 1.1}] $vdd_y
rect metal5 $lane_west $vdd_bottom [expr {$vdd_x + 0.3}] $vdd_y
rect via4 [expr {$lane_west + 0.2}] [expr {$vdd_bottom + 0.2}] [expr {$vbn_x - 1.3}] [expr {$vdd_y - 0.2}]
rect via4 [expr {$vdd_x - 0.2}] [expr {$vdd_bottom + 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_y - 0.2}]

# ----------------------------------------------------------------------------
# Gate capacitors
# ----------------------------------------------------------------------------
# CG1 takes the three west columns and CG2 with its group MIMs the three
# east ones. The bottom plates form one Metal5 sheet, and the
# units sit 0.1 um apart for the TopMetal1 spacing (TM1.b). Each column's top
# plates are joined by a TopMetal2 strap, and each group's straps by a bar
# under the array. TopMetal1 stays on the plates, since Magic wants
# unrelated TopMetal1 0.6 um from a MIM and no TopMetal1 wider than 30 um.
set plate_x $array_x
set bars {}
for {set column 0} {$column < 6} {incr column} {
    if {$column == 3} {
        lappend bars $bar_west [expr {$plate_x - $mim_pitch + 20.6}]
        set plate_x [expr {$plate_x + $group_gap}]
    }
    if {$column == 0 || $column == 3} { set bar_west [expr {$plate_x + 10.6}] }
    set group [expr {$column < 3 ? "cg1" : "cg2"}]
    foreach row {0 1} {
        set y [expr {$array_y + $row * $mim_pitch}]
        place cap_cmim ${group}_${column}${row} $plate_x $y w 30 l [dict get $unit_length $group]
        rect via6 [expr {$plate_x + 11.1}] [expr {$y + 1.5}] [expr {$plate_x + 20.1}] [expr {$y + 29.7}]
    }
    rect metal7 [expr {$plate_x + 10.6}] [expr {$island_y - 0.6}] [expr {$plate_x + 20.6}] [expr {$array_y + $mim_pitch + $mim_side - 1.0}]
    set plate_x [expr {$plate_x + $mim_pitch}]
}
lappend bars $bar_west [expr {$plate_x - $mim_pitch + 20.6}]
set array_end [expr {$plate_x - $mim_pitch + $mim_side}]
rect metal5 $array_x $array_y $array_end [expr {$array_y + $mim_pitch + $mim_side}]
foreach {x1 x2} $bars {
    rect metal7 $x1 [expr {$island_y - 0.6}] $x2 [expr {$island_y + 2.4}]
}
set cg2_bar [lindex $bars 2]

# Islands: Metal4 up to Metal5 in the middle and TopVia1 to the west of it.
# vbn reaches CG1's bar through TopVia2 to the east; iref runs east on
# TopMetal1 under CG1's bar to the west end of CG2's.
foreach {x reach} [list $vbn_x [expr {$vbn_x + 3.6}] $iref_x [expr {$cg2_bar + 4.0}]] {
    rect metal4 [expr {$x - 0.6}] [expr {$island_y + 0.1}] [expr {$x + 0.6}] [expr {$island_y + 1.6}]
    rect metal5 [expr {$x - 3.0}] $island_y [expr {$x + 1.0}] [expr {$array_y - 0.6}]
    rect metal6 [expr {$x - 3.2}] [expr {$island_y - 0.4}] $reach [expr {$array_y - 0.9}]
    via {via3 via4} [expr {$x - 0.4}] [expr {$island_y + 0.3}] [expr {$x + 0.4}] [expr {$island_y + 1.4}]
    rect via5 [expr {$x - 2.8}] [expr {$island_y + 0.2}] [expr {$x - 0.8}] [expr {$island_y + 1.6}]
    rect via6 [expr {$reach - 2.7}] $island_y [expr {$reach - 0.6}] [expr {$island_y + 1.9}]
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------
# The north side is a wide band under the array, where stacks from Metal1 to
# Metal5 carry the bottom plates to it, except at the vbn and iref crossings.
set band_top [expr {$band_y + 2.1}]
rect metal1 $ring_west $ring_south $ring_east [expr {$ring_south + 1.2}]
rect metal1 $ring_west $ring_south [expr {$ring_west + 1.2}] $band_top
rect metal1 [expr {$ring_east - 1.2}] $ring_south $ring_east $band_top
rect metal1 $ring_west $band_y $ring_east $band_top

foreach {x1 y1 x2 y2} [list \
        $ring_west $ring_south $ring_east [expr {$ring_south + 1.2}] \
        $ring_west $ring_south [expr {$ring_west + 1.2}] [expr {$band_y + 0.8}] \
        [expr {$ring_east - 1.2}] $ring_south $ring_east [expr {$band_y + 0.8}] \
        $ring_west $band_y $ring_east [expr {$band_y + 0.8}]] {
    rect psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

set stack_y [expr {$band_y + 0.9}]
foreach {x1 x2} [list \
        $ring_west [expr {$vbn_x - 3.6}] \
        [expr {$vbn_x + 1.6}] [expr {$iref_x - 3.6}] \
        [expr {$iref_x + 2.2}] $ring_east] {
    foreach layer {metal2 metal3 metal4} { rect $layer $x1 $stack_y $x2 $band_top }
    via {via1 via2 via3 via4} [expr {$x1 + 0.1}] [expr {$stack_y + 0.1}] [expr {$x2 - 0.1}] [expr {$band_top - 0.1}]
    rect metal5 $x1 $stack_y $x2 [expr {$array_y + 0.1}]
}

# ----------------------------------------------------------------------------
# Gate-oxide decap under CG2
# ----------------------------------------------------------------------------
# XCG2M sits north of the band, under the west two CG2 columns. Its gates
# are contacted at the north edge, so the drains and sources drop on Metal1
# straight onto the band, whose ties are its own. As on M4, the generator's
# Metal2 gate bar comes too close to the column ends (M2.b), so the bar stays
# on Metal1, widened for its vias.
set decap_end [expr {$decap_x + [span $decap_fingers $decap_pitch]}]
place sg13_lv_nmos cg2m $decap_x $decap_y w 10 l 2 nf $decap_fingers conn_gates 1 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0

# Drains and sources
for {set index 0} {$index <= $decap_fingers} {incr index} {
    set x [column $decap_x $index $decap_pitch]
    rect metal1 [expr {$x - 0.13}] [expr {$band_top - 0.1}] [expr {$x + 0.13}] [expr {$decap_y + 0.3}]
}

# iref riser and gate strap
set decap_gate [expr {$decap_y + 10.32}]
set decap_strap [expr {$decap_gate + 2.0}]
rect metal1 [expr {$decap_x + 0.15}] $decap_gate [expr {$decap_end - 0.15}] [expr {$decap_gate + 0.8}]
stack {via1 via2} [expr {$decap_x + 0.35}] [expr {$decap_gate + 0.25}] [expr {$decap_end - 0.35}] [expr {$decap_gate + 0.55}]
foreach layer {metal3 metal4} {
    rect $layer [expr {$iref_x - 1.5}] [expr {$island_y + 1.0}] [expr {$iref_x + 1.5}] $decap_strap
    rect $layer [expr {$iref_x - 1.5}] $decap_gate [expr {$decap_end - 0.15}] $decap_strap
}
rect via3 [expr {$iref_x - 1.3}] [expr {$island_y + 1.8}] [expr {$iref_x + 1.3}] [expr {$decap_gate - 0.2}]
rect via3 [expr {$iref_x - 1.3}] [expr {$decap_gate + 0.2}] [expr {$decap_end - 0.35}] [expr {$decap_strap - 0.2}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin rfin     metal6 $west_edge 0.7 [expr {$west_edge + 1.5}] 4.0
pin tank     metal6 $west_edge [expr {$cascode_y + 0.45}] [expr {$west_edge + 1.5}] [expr {$cascode_y + 9.95}]
pin vbn      metal3 [expr {$vbn_x - 0.5}] [expr {$band_y - 0.5}] [expr {$vbn_x + 0.5}] [expr {$band_y + 0.5}]
pin iref     metal4 [expr {$iref_x - 1.5}] [expr {$band_y - 0.5}] [expr {$iref_x + 1.5}] [expr {$band_y + 0.5}]
pin gain_low metal1 [expr {$first + 0.55}] [expr {$pull_y + 4.6}] [expr {$first + 0.85}] [expr {$driver_y - 0.1}]
pin pd       metal2 $pd_x [expr {$pd_y + 0.5}] [expr {$pd_x + 0.3}] [expr {$pd_y + 1.5}]
pin vdd      metal5 [expr {$vdd_x - 1.0}] $vdd_bottom [expr {$vdd_x + 0.3}] $vdd_y
pin vss      metal1 $ring_west $ring_south [expr {$ring_west + 1.2}] [expr {$ring_south + 1.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
write_cell dulna_input
quit -noprompt
