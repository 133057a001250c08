* merge_no_source_area.spice: a finger without its source area
.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u ps=4.38u w=4u l=0.3u pre_layout=0
.ends cell
