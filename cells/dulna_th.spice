* ============================================================================
* dulna_th.spice             track-and-hold of the best envelope
* ============================================================================
.subckt dulna_th vdet track vbest vdd vss

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* Minimum inverters. sample follows track within 100 ps, so the switch opens
* before the next code reaches the tank.
XPT1  track_b   track     vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT1  track_b   track     vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT2  sample    track_b   vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT2  sample    track_b   vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT3  sample_b  sample    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT3  sample_b  sample    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Sampling switch and hold node
* ----------------------------------------------------------------------------
* NMOS alone: vdet stays below 0.7 V, where the gate overdrive is ample.
* Held off, its gate sits 0.17 V or more below its source, so it leaks
* well under a picoampere.
XNSW  vbest     sample    vdet     vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Dummy: half the switch, source and drain on vbest, takes back its channel charge
XNDM  vbest     sample_b  vbest    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF, with about 2 pF of preamp gate: pedestal below 0.05 mV
XCH   vbest     vss       cap_cmim w=18.26u l=18.26u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbest   vbest   vss 10f
Cw_sample  sample  vss 3f
.ends dulna_th
