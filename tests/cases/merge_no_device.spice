* merge_no_device.spice: a cell with no transistor
.subckt cell a vss
C0 a vss 1f
.ends cell
