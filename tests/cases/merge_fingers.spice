* merge_fingers.spice: fingers in both orientations, edge fingers, a narrower finger
.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X4 c g a vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 a vss cap_cmim l=6u w=6u
X6 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.3u pre_layout=0
C0 a vss 1f
.ends cell
