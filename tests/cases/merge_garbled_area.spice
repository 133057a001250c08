* merge_garbled_area.spice: a finger whose drain area is no number
.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=0.7x6p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
.ends cell
