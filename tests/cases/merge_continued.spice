* merge_continued.spice: a finger whose parameters continue on a second line
.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=0.3u pre_layout=0
.ends cell
