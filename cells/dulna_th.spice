* ============================================================================
* dulna_th.spice             track-and-hold of the best envelope
* ============================================================================
.subckt dulna_th vdet track vbest vdd vss

* ----------------------------------------------------------------------------
* Switch timing
* ----------------------------------------------------------------------------
* Each track pulse first clears vbest for about 1 ns (clear), then samples
* (sample). The clear makes every acquisition a rising one, which the vdet
* follower drives hard; a stale vbest above vdet would otherwise slew down
* on the follower's tail current alone. sample opens on the track edge itself.
XPT1  track_b   track     vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT1  track_b   track     vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Delay: long channels and 20 fF per stage
XPD1  delay_b   track     vdd   vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND1  delay_b   track     vss   vss sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD1  delay_b   vss       cap_cmim w=3.65u l=3.65u
XPD2  delayed   delay_b   vdd   vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND2  delayed   delay_b   vss   vss sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD2  delayed   vss       cap_cmim w=3.65u l=3.65u
* sample = track and delayed
XPS1  sample_m  track_b   vdd      vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPS2  sample    delay_b   sample_m vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS1  sample    track_b   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNS2  sample    delay_b   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSB  sample_b  sample    vdd      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSB  sample_b  sample    vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clear = track and not delayed
XPC1  clear_m   track_b   vdd      vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC2  clear     delayed   clear_m  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC1  clear     track_b   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC2  clear     delayed   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Sampling switch and hold node
* ----------------------------------------------------------------------------
* NMOS alone: vdet stays below 0.7 V, where the gate overdrive is ample
XNSW  vbest     sample    vdet     vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Dummy: half the switch, source and drain on vbest, cancels its channel charge
XNDM  vbest     sample_b  vbest    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Clear: two stacked devices, so the hold leakage stays in the picoamperes
XNCL1 vbest     clear     clear_s  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCL2 clear_s   clear     vss      vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The comparator preamp gate (about 1 pF) is most of the hold capacitance
XCH   vbest     vss       cap_cmim w=18.26u l=18.26u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbest   vbest   vss 10f
Cw_sample  sample  vss 3f
Cw_clear   clear   vss 3f
.ends dulna_th
