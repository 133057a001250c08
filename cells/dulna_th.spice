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
* Held off, its gate sits 0.1 V or more below its source, so it leaks
* well under a picoampere.
XNSW  vbest     sample    vdet     vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Dummy on vbest, source and drain shorted. It is 3.6 um, less than half the
* switch, because the low-impedance vdet side takes more than half of the
* switch charge against 4 pF.
XNDM  vbest     sample_b  vbest    vss sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
* 4 pF. The preamp pair's gate, its source following vdet, then moves the
* held level by 7% of vdet at most.
XCH   vbest     vss       cap_cmim w=51.6u l=51.6u

* ----------------------------------------------------------------------------
* Detector output filter
* ----------------------------------------------------------------------------
* 2 pF against the output follower of dulna_detector: 2.44 GHz ripple on
* vdet under 0.1 mV at ff_cold, where the envelope is largest
XCF   vdet      vss       cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbest   vbest   vss 10f
Cw_sample  sample  vss 3f
.ends dulna_th
