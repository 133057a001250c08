# ============================================================================
# dulna_bank.tcl             drawn 4-bit MIM tuning bank
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dulna_bank.tcl
#
# Coordinates are in um. Run from the project's root, so the GDS lands in
# build/layout. Magic leaves EXTBlock off rppd, so layout/extblock.py must be
# run on the GDS afterwards (make layout does both).

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The fixed MIM is trimmed after extraction. Its east edge stays at x = 0 and
# it grows to the west, so up to 34 um nothing else moves.
set fixed_side 28.8

# bit, drawn MIM width and length, switch fingers of 4 um
# XC3 and XC1 lie on their side (24 x 12, 12 x 6): LVS compares MIM area and
# perimeter, and the model is symmetric in w and l.
set bits {
    3  24 12  32
    2  12 12  16
    1  12  6   8
    0   6  6   4
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set plate_gap   1.5
set band_y      13.6
set plate_y     17.8
set bus_y       19.4
set switch_y    9.0
set switch_cy   [expr {$switch_y + 2.275}]
set line_y      2.0
set line_pitch  0.8
set res_x       67.0
set res_y       9.0
set res_pitch   2.0
set inv_x       86.0
set inv_pitch   3.0
set nmos_y      40.0
set pmos_y      47.4
set top_line_y  40.9
set east_x      100.5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source layout/drawing.tcl

drc off
cellname create dulna_bank
load dulna_bank

# ----------------------------------------------------------------------------
# Fixed MIM
# ----------------------------------------------------------------------------
# The kit's Magic generator stops at 30 um unless its limits are raised, and
# the rule limit is 75 um. Its bottom plate reaches down over the vss band and
# is stacked onto it along its whole width, and the vss and tank pins sit at
# its east edge, so its RF current sees almost no wiring.
set fixed_x [expr {-($fixed_side + 1.2)}]
place cap_cmim cf $fixed_x $plate_y w $fixed_side l $fixed_side wmax 75 lmax 75
rect metal5 $fixed_x [expr {$band_y - 0.1}] 0 $plate_y
rect metal4 [expr {$fixed_x + 0.45}] [expr {$band_y + 1.15}] -0.45 [expr {$band_y + 3.85}]
via {via3 via4} [expr {$fixed_x + 0.5}] [expr {$band_y + 1.2}] -0.5 [expr {$band_y + 3.8}]
rect via6 [expr {$fixed_x + 1.3}] [expr {$bus_y + 0.3}] -1.3 [expr {$bus_y + 3.7}]

# ----------------------------------------------------------------------------
# Binary branches
# ----------------------------------------------------------------------------
# Each switch sits under a southward tongue of its MIM's bottom plate, which
# takes the drain strap up through via stacks outside the MIM. The generator's
# odd columns carry the bottom plate (one fewer than the even ones, which go
# to vss), so the plate sees the smaller junction.
set plate_x $plate_gap
foreach {bit mim_w mim_l fingers} $bits {
    set plate_w [expr {$mim_w + 1.2}]
    place cap_cmim c$bit $plate_x $plate_y w $mim_w l $mim_l
    rect via6 [expr {$plate_x + 1.3}] [expr {$bus_y + 0.3}] [expr {$plate_x + $plate_w - 1.3}] [expr {$bus_y + 3.7}]

    set width [expr {$fingers * 0.51 + 0.3}]
    set x0 [snap [expr {$plate_x + ($plate_w - $width) / 2.0}]]
    set x1 [expr {$x0 + $width}]
    set cx [expr {$x0 + $width / 2.0}]
    place sg13_lv_nmos s$bit $x0 $switch_y w 4 l 0.13 nf $fingers \
        conn_gates 1 topc 0 botc 1 viadrn 0

    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$cx + ($column - $fingers / 2.0) * 0.51}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] 13.2 [expr {$x + 0.13}] $band_y
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$switch_cy - 1.4}] [expr {$x + 0.1}] [expr {$switch_cy + 1.4}]
        }
    }
    rect metal3 $x0 [expr {$switch_cy - 1.5}] $x1 [expr {$switch_cy + 1.5}]
    rect metal4 $x0 [expr {$switch_cy - 1.5}] $x1 [expr {$switch_cy + 1.5}]
    via {via3 via4} [expr {$x0 + 0.2}] [expr {$switch_cy - 1.3}] [expr {$x1 - 0.2}] [expr {$switch_cy + 1.3}]
    rect metal5 [expr {max($plate_x, $x0 - 0.3)}] 9.6 \
        [expr {min($plate_x + $plate_w, $x1 + 0.3)}] $plate_y

    # Gate bar: its via bumps leave notches, so it is filled to one rectangle
    set bar [expr {$fingers * 0.255}]
    rect metal2 [expr {$cx - $bar}] [expr {$switch_cy - 2.27}] [expr {$cx + $bar}] [expr {$switch_cy - 1.98}]

    # Gate and plate lines to the resistor block
    set gate_line [expr {2 * (3 - $bit)}]
    set plate_line [expr {$gate_line + 1}]
    set gate_x [expr {$cx - $bar}]
    set gate_y [expr {$line_y + $gate_line * $line_pitch}]
    set plate_y_line [expr {$line_y + $plate_line * $line_pitch}]
    set gate_res [expr {$res_x + 0.25 + $gate_line * $res_pitch}]
    set plate_res [expr {$res_x + 0.25 + $plate_line * $res_pitch}]

    rect metal2 $gate_x $gate_y [expr {$gate_x + 0.2}] [expr {$switch_cy - 2.1}]
    rect via2 $gate_x [expr {$gate_y + 0.05}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.25}]
    rect metal3 $gate_x $gate_y [expr {$gate_res + 0.18}] [expr {$gate_y + 0.3}]

    rect metal4 [expr {$x1 - 0.3}] $plate_y_line $x1 [expr {$switch_cy - 1.4}]
    rect via3 [expr {$x1 - 0.25}] [expr {$plate_y_line + 0.05}] [expr {$x1 - 0.05}] [expr {$plate_y_line + 0.25}]
    rect metal3 [expr {$x1 - 0.3}] $plate_y_line [expr {$plate_res + 0.18}] [expr {$plate_y_line + 0.3}]

    set plate_x [expr {$plate_x + $plate_w + $plate_gap}]
}
set row_end [expr {$plate_x - $plate_gap}]

# ----------------------------------------------------------------------------
# Tank bus
# ----------------------------------------------------------------------------
rect metal7 $fixed_x $bus_y $row_end [expr {$bus_y + 4.0}]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Columns from the west: RG3 R3 RG2 R2 RG1 R1 RG0 R0. The top lines use the
# same order.
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$res_x + $column * $res_pitch}]
    set bit [expr {3 - $column / 2}]
    set name [expr {$column % 2 ? "r$bit" : "rg$bit"}]
    place rppd $name $x $res_y w 0.5 l 38 bar 0 guard 0

    set xc [expr {$x + 0.25}]
    set bottom [expr {$line_y + $column * $line_pitch}]
    set top [expr {$top_line_y + $column * $line_pitch}]
    rect metal2 [expr {$xc - 0.18}] $bottom [expr {$xc + 0.18}] [expr {$res_y + 0.375}]
    rect via2 [expr {$xc - 0.1}] [expr {$bottom + 0.05}] [expr {$xc + 0.1}] [expr {$bottom + 0.25}]
    rect metal2 [expr {$xc - 0.18}] $top [expr {$xc + 0.18}] [expr {$res_y + 38.855}]
    rect via2 [expr {$xc - 0.1}] [expr {$top + 0.05}] [expr {$xc + 0.1}] [expr {$top + 0.25}]

    # code lines run on to the east edge, codeb lines end at their inverter
    set inverter [expr {$inv_x + (3 - $bit) * $inv_pitch}]
    if {$column % 2 == 0} {
        rect metal3 [expr {$xc - 0.18}] $top $east_x [expr {$top + 0.3}]
        rect via2 [expr {$inverter - 0.1}] [expr {$top + 0.05}] [expr {$inverter + 0.1}] [expr {$top + 0.25}]
        pin code$bit metal3 [expr {$east_x - 1.0}] $top $east_x [expr {$top + 0.3}]
    } else {
        rect metal3 [expr {$xc - 0.18}] $top [expr {$inverter - 0.75}] [expr {$top + 0.3}]
        rect metal2 [expr {$inverter - 1.05}] [expr {$top - 0.1}] [expr {$inverter - 0.75}] [expr {$top + 0.4}]
        via {via1 via2} [expr {$inverter - 1.0}] [expr {$top + 0.05}] [expr {$inverter - 0.8}] [expr {$top + 0.25}]
    }
}

# ----------------------------------------------------------------------------
# Local inverters
# ----------------------------------------------------------------------------
# The gates are joined on Metal2 and the output loops round the west side on
# Metal1, so the eight top lines can cross every inverter on Metal3.
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set xc [expr {$inv_x + (3 - $bit) * $inv_pitch}]
    place sg13_lv_nmos n$bit [expr {$xc - 0.405}] [expr {$nmos_y - 0.525}] \
        w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
    place sg13_lv_pmos p$bit [expr {$xc - 0.715}] [expr {$pmos_y - 0.775}] \
        w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0

    rect metal2 [expr {$xc - 0.1}] [expr {$nmos_y + 0.23}] [expr {$xc + 0.1}] [expr {$pmos_y - 0.48}]

    rect metal1 [expr {$xc - 0.405}] [expr {$nmos_y - 0.8}] [expr {$xc - 0.105}] [expr {$nmos_y - 0.2}]
    rect metal1 [expr {$xc - 1.05}] [expr {$nmos_y - 0.8}] [expr {$xc - 0.105}] [expr {$nmos_y - 0.5}]
    rect metal1 [expr {$xc - 1.05}] [expr {$nmos_y - 0.8}] [expr {$xc - 0.75}] [expr {$pmos_y + 0.4}]
    rect metal1 [expr {$xc - 1.05}] [expr {$pmos_y + 0.1}] [expr {$xc - 0.125}] [expr {$pmos_y + 0.4}]

    rect metal1 [expr {$xc + 0.105}] [expr {$nmos_y - 1.2}] [expr {$xc + 0.405}] [expr {$nmos_y - 0.2}]
    rect metal1 [expr {$xc + 0.125}] [expr {$pmos_y + 0.45}] [expr {$xc + 0.385}] [expr {$pmos_y + 1.1}]
}

# ----------------------------------------------------------------------------
# Supplies and substrate ties
# ----------------------------------------------------------------------------
set inv_west [expr {$inv_x - 1.6}]
set inv_east [expr {$inv_x + 3 * $inv_pitch + 1.6}]

# The vss band above the switches carries their RF return to the fixed MIM's
# plate on Metal1 to Metal3 in parallel, with the switches' tie row along it.
set band_top [expr {$band_y + 4.0}]
foreach layer {metal1 metal2 metal3} { rect $layer $fixed_x $band_y $row_end $band_top }
via {via1 via2} [expr {$fixed_x + 0.2}] [expr {$band_y + 1.2}] [expr {$row_end - 0.2}] [expr {$band_top - 0.2}]
rect psd 0.5 [expr {$band_y + 0.3}] [expr {$row_end - 0.2}] [expr {$band_y + 0.9}]
rect psc 0.6 [expr {$band_y + 0.4}] [expr {$row_end - 0.3}] [expr {$band_y + 0.8}]

# South rail and west riser
rect metal1 -9.0 0 [expr {$east_x - 2.0}] 1.2
rect psd -8.8 0.2 [expr {$east_x - 2.2}] 1.0
rect psc -8.7 0.3 [expr {$east_x - 2.3}] 0.9
rect metal1 -9.0 0 -6.0 $band_y

# East riser to the inverters' tie row
rect metal1 [expr {$east_x - 3.0}] 0 [expr {$east_x - 2.0}] [expr {$nmos_y - 1.1}]
rect metal1 $inv_west [expr {$nmos_y - 2.1}] [expr {$east_x - 2.0}] [expr {$nmos_y - 1.1}]
rect psd [expr {$inv_west + 0.2}] [expr {$nmos_y - 1.9}] [expr {$inv_east - 0.2}] [expr {$nmos_y - 1.3}]
rect psc [expr {$inv_west + 0.3}] [expr {$nmos_y - 1.8}] [expr {$inv_east - 0.3}] [expr {$nmos_y - 1.4}]

# Inverter well and its tie
rect nwell [expr {$inv_west - 0.5}] [expr {$pmos_y - 1.0}] [expr {$inv_east + 0.5}] [expr {$pmos_y + 2.3}]
rect metal1 $inv_west [expr {$pmos_y + 1.0}] $inv_east [expr {$pmos_y + 2.0}]
rect nsd [expr {$inv_west + 0.2}] [expr {$pmos_y + 1.2}] [expr {$inv_east - 0.2}] [expr {$pmos_y + 1.8}]
rect nsc [expr {$inv_west + 0.3}] [expr {$pmos_y + 1.3}] [expr {$inv_east - 0.3}] [expr {$pmos_y + 1.7}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin tank metal7 -3.0 [expr {$bus_y + 0.5}] -1.0 [expr {$bus_y + 3.5}]
pin vdd  metal1 $inv_west [expr {$pmos_y + 1.0}] [expr {$inv_west + 1.0}] [expr {$pmos_y + 2.0}]
pin vss  metal5 -3.0 [expr {$band_y + 0.5}] -1.0 [expr {$band_y + 3.5}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
write_cell dulna_bank
quit -noprompt
