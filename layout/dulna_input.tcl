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
set cascode_half  16
set diode_pitch   4.38
set diode_fingers 24

# Gate capacitor units, 30 um wide, by group
set unit_length   {cg1 30 cg2 30}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set cascode_y   5.75
set diode_x     42.0
set diode_y     -4.25
set res_y       -6.5
set strap_y     4.65
set vbn_x       40.5
set iref_x      104.0
set ring_west   -3.2
set ring_east   149.7
set ring_south  -8.4
set band_y      17.1
set island_y    18.8
set array_x     -4.0
set array_y     22.0
set mim_side    31.2
set mim_pitch   31.3
set group_gap   1.0
set west_edge   -4.0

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
# M2, one half above each half of M1
# ----------------------------------------------------------------------------
# Gates are contacted at the north edge (iref), so the sources drop straight
# onto the cascode strap and the drains rise to the tank strap.
set cascode_w [span $cascode_half $cascode_pitch]
set m2a_x [expr {$m1a_x + ($half_w - $cascode_w) / 2.0}]
set m2b_x [expr {$m1b_x + ($half_w - $cascode_w) / 2.0}]
place sg13_lv_nmos m2a $m2a_x $cascode_y w 10 l 0.13 nf $cascode_half conn_gates 1 topc 1 botc 0 viasrc 0
place sg13_lv_nmos m2b $m2b_x $cascode_y w 10 l 0.13 nf $cascode_half conn_gates 1 topc 1 botc 0 viasrc 0

foreach left [list $m2a_x $m2b_x] {
    for {set index 0} {$index <= $cascode_half} {incr index} {
        set x [column $left $index $cascode_pitch]
        if {$index % 2 == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$strap_top - 0.05}] [expr {$x + 0.13}] [expr {$cascode_y + 0.35}]
        } else {
            via {via2 via3} [expr {$x - 0.1}] [expr {$cascode_y + 0.55}] [expr {$x + 0.1}] [expr {$cascode_y + 9.85}]
            rect metal3 [expr {$x - 0.1}] [expr {$cascode_y + 0.45}] [expr {$x + 0.1}] [expr {$cascode_y + 9.95}]
        }
    }
}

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
# M4, beside the finger row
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

# ----------------------------------------------------------------------------
# vbn: M4 sources, gate bar, CG1
# ----------------------------------------------------------------------------
set vbn_west [expr {$m1b_x + 0.5}]
rect metal2 [expr {$diode_x - 1.0}] [expr {$diode_y - 1.05}] $diode_end [expr {$diode_y - 0.15}]
rect metal2 $vbn_west [expr {$diode_y - 1.05}] [expr {$diode_x - 0.2}] -0.5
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
# iref: M2 gates, M4 gate bar, CG2
# ----------------------------------------------------------------------------
set gate_y [expr {$cascode_y + 10.3}]
rect metal1 [expr {$m2a_x + 0.15}] $gate_y [expr {$diode_x + 0.3}] [expr {$gate_y + 0.2}]
rect metal2 [expr {$m2a_x + 0.15}] $gate_y [expr {$diode_x - 0.4}] [expr {$gate_y + 0.55}]

# M4's own gate bar is Metal1 0.16 um tall, too resistive in series with CG2,
# so M2's gates reach the CG2 island over M4 on Metal2 and Metal3
set feed_y [expr {$gate_y + 0.3}]
rect metal2 [expr {$diode_x - 1.0}] $feed_y [expr {$iref_x + 0.6}] [expr {$feed_y + 0.95}]
rect metal3 [expr {$diode_x - 0.2}] $feed_y [expr {$iref_x + 0.6}] [expr {$feed_y + 0.95}]
rect via2 $diode_x [expr {$feed_y + 0.15}] [expr {$iref_x - 0.8}] [expr {$feed_y + 0.8}]
rect metal1 [expr {$iref_x - 0.5}] $bar_y [expr {$iref_x + 0.5}] [expr {$bar_y + 0.78}]
rect metal3 [expr {$iref_x - 0.5}] $feed_y [expr {$iref_x + 0.5}] [expr {$island_y + 1.6}]
via {via1 via2} [expr {$iref_x - 0.35}] [expr {$feed_y + 0.1}] [expr {$iref_x + 0.35}] [expr {$bar_y + 0.68}]

# ----------------------------------------------------------------------------
# RF straps
# ----------------------------------------------------------------------------
# rfin over the M1 row and tank over M2, each on Metal4, Metal5 and
# TopMetal1 out to the west edge
foreach {y1 y2} [list 0.7 4.0 [expr {$cascode_y + 0.45}] [expr {$cascode_y + 9.95}]] {
    foreach layer {metal4 metal5 metal6} {
        rect $layer $west_edge $y1 [expr {$m1b_end - 0.02}] $y2
    }
    rect via4 [expr {$west_edge + 0.2}] [expr {$y1 + 0.2}] [expr {$m1b_end - 0.2}] [expr {$y2 - 0.2}]
    rect via5 [expr {$west_edge + 0.4}] [expr {$y1 + 0.4}] [expr {$m1b_end - 0.4}] [expr {$y2 - 0.4}]
}

# ----------------------------------------------------------------------------
# Gate capacitors
# ----------------------------------------------------------------------------
# CG1 takes the three west columns and CG2 the two east ones. The bottom
# plates form one Metal5 sheet, and the units sit 0.1 um apart for the
# TopMetal1 spacing (TM1.b). Each column's top plates are joined by a
# TopMetal2 strap, and each group's straps by a bar under the array over its
# island. TopMetal1 stays on the plates, since Magic wants unrelated TopMetal1
# 0.6 um from a MIM and no TopMetal1 wider than 30 um.
set plate_x $array_x
set bars {}
for {set column 0} {$column < 5} {incr column} {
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

# Islands: Metal3 up to Metal5 in the middle, TopVia1 to the west of it and
# TopVia2 to the east
foreach x [list $vbn_x $iref_x] {
    rect metal4 [expr {$x - 0.6}] [expr {$island_y + 0.1}] [expr {$x + 0.6}] [expr {$island_y + 1.6}]
    rect metal5 [expr {$x - 3.0}] $island_y [expr {$x + 1.0}] [expr {$array_y - 0.6}]
    rect metal6 [expr {$x - 3.2}] [expr {$island_y - 0.4}] [expr {$x + 3.6}] [expr {$array_y - 0.9}]
    via {via3 via4} [expr {$x - 0.4}] [expr {$island_y + 0.3}] [expr {$x + 0.4}] [expr {$island_y + 1.4}]
    rect via5 [expr {$x - 2.8}] [expr {$island_y + 0.2}] [expr {$x - 0.8}] [expr {$island_y + 1.6}]
    rect via6 [expr {$x + 0.9}] $island_y [expr {$x + 3.0}] [expr {$island_y + 1.9}]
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
        [expr {$iref_x + 1.6}] $ring_east] {
    foreach layer {metal2 metal3 metal4} { rect $layer $x1 $stack_y $x2 $band_top }
    via {via1 via2 via3 via4} [expr {$x1 + 0.1}] [expr {$stack_y + 0.1}] [expr {$x2 - 0.1}] [expr {$band_top - 0.1}]
    rect metal5 $x1 $stack_y $x2 [expr {$array_y + 0.1}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin rfin metal6 $west_edge 0.7 [expr {$west_edge + 1.5}] 4.0
pin tank metal6 $west_edge [expr {$cascode_y + 0.45}] [expr {$west_edge + 1.5}] [expr {$cascode_y + 9.95}]
pin vbn  metal3 [expr {$vbn_x - 0.5}] [expr {$band_y - 0.5}] [expr {$vbn_x + 0.5}] [expr {$band_y + 0.5}]
pin iref metal3 [expr {$iref_x - 0.5}] [expr {$band_y - 0.5}] [expr {$iref_x + 0.5}] [expr {$band_y + 0.5}]
pin vss  metal1 $ring_west $ring_south [expr {$ring_west + 1.2}] [expr {$ring_south + 1.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
write_cell dulna_input
quit -noprompt
