* ============================================================================
* dulna_comparator.spice     preamp, StrongARM latch and output latch
* ============================================================================
.subckt dulna_comparator vdet vbest strobe above sleep pd vdd vss

* ----------------------------------------------------------------------------
* Preamp bias
* ----------------------------------------------------------------------------
* The reference runs whenever the LNA is powered, so that pbias is ready when
* the tails wake. In power-down a series switch opens it and pbias is pulled
* to vdd, since the rppd alone would still draw 3.5 uA. The switch, the
* pull-up and the pd inverter are minimum devices, since the leg carries
* 2 uA and pbias moves only on entering or leaving power-down.
* 320 kohm: 2 uA reference at tt
XPBR  pbias     pbias     vdd       vdd sg13_lv_pmos w=4u   l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBR  pbias     ref_low   vss rppd w=0.5u l=624u
XNRL  ref_low   pd_b      vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPU  pbias     pd_b      vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDP  pd_b      pd        vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDN  pd_b      pd        vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tail switches: the preamp sleeps with the detector. They sit between vdd
* and the tails' sources and wake at the start of the settle phase, so the
* kick that waking gives the hold node is overwritten while track is high
* through the code-0 slot. 8 um: about 10 mV at 16 uA.
XPSA  amp1_top  sleep     vdd       vdd sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPSB  amp2_top  sleep     vdd       vdd sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ----------------------------------------------------------------------------
* Preamp, first stage
* ----------------------------------------------------------------------------
* Tails mirror the reference eight times: 16 uA each stage
XPA0  amp1_src  pbias     amp1_top  vdd sg13_lv_pmos w=32u  l=2u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 256 um2 each: 0.19 mV sigma of the pair. The gate charge that goes to a
* source following vdet is what moves the held vbest, so the pair is wide
* and short, in weak inversion, where little of it goes there, and each
* source has 1 kohm of degeneration, so it follows vdet less.
XPA1  casc_n    vdet      src_n     vdd sg13_lv_pmos w=512u l=0.5u  ng=32 as=102.1p ad=97.28p ps=556.8u pd=524.2u
XPA2  casc_p    vbest     src_p     vdd sg13_lv_pmos w=512u l=0.5u  ng=32 as=102.1p ad=97.28p ps=556.8u pd=524.2u
XRS1  src_n     amp1_src  vss rppd w=4u l=16u
XRS2  src_p     amp1_src  vss rppd w=4u l=16u
* Cascodes, gates on vss: the output swing must not reach vbest through the
* gate-drain capacitance of XPA2, or the held vbest would follow it. Each
* sits in its own n-well tied to its source. Without body effect its source
* settles 0.1 V lower, which leaves the pair 0.1 V of VDS at vdet = 0.09 V.
XPC1  amp1_n    vss       casc_n    casc_n sg13_lv_pmos w=40u  l=0.3u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPC2  amp1_p    vss       casc_p    casc_p sg13_lv_pmos w=40u  l=0.3u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 30 kohm: 0.24 V drop, below the cascode sources, gain 6 at tt. The stage
* settles in a few nanoseconds after a strobe or a stale held level. 260 um2
* each, so their mismatch adds 0.05 mV at the input.
XRA1  amp1_n    vss       vss rppd w=1.5u l=173.5u
XRA2  amp1_p    vss       vss rppd w=1.5u l=173.5u

* ----------------------------------------------------------------------------
* Preamp, second stage
* ----------------------------------------------------------------------------
* Divides the latch offset by the gain of both stages and takes the latch kick.
* 48 um2 pair: its 0.45 mV sigma is divided by the first-stage gain.
XPB0  amp2_src  pbias     amp2_top  vdd sg13_lv_pmos w=32u  l=2u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XPB1  amp2_n    amp1_n    amp2_src  vdd sg13_lv_pmos w=48u  l=1u    ng=6  as=11.52p ad=9.12p ps=66.88u pd=50.28u
XPB2  amp2_p    amp1_p    amp2_src  vdd sg13_lv_pmos w=48u  l=1u    ng=6  as=11.52p ad=9.12p ps=66.88u pd=50.28u
* 31 kohm: 0.25 V at the latch inputs
XRB1  amp2_n    vss       vss rppd w=1u l=120.6u
XRB2  amp2_p    vss       vss rppd w=1u l=120.6u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* PMOS input, since the preamp outputs sit near 0.25 V. Outputs reset low.
* 4 um2 inputs: 1.6 mV sigma, 0.05 mV after the preamp gain of 33. Small
* inputs also keep the kick at each strobe edge off the preamp outputs.
* Latch and reset devices are near minimum size.
XPCK  strobe_b  strobe    vdd       vdd sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCK  strobe_b  strobe    vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLT  latch_src strobe_b  vdd       vdd sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
* amp2_p falls when vdet is above vbest, so its side wins and latch_a rises
XPLA  node_a    amp2_p    latch_src vdd sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPLB  node_b    amp2_n    latch_src vdd sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPXA  latch_a   latch_b   node_a    vdd sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPXB  latch_b   latch_a   node_b    vdd sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNXA  latch_a   latch_b   vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNXB  latch_b   latch_a   vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRA  latch_a   strobe_b  vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRB  latch_b   strobe_b  vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRC  node_a    strobe_b  vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRD  node_b    strobe_b  vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output latch and buffer
* ----------------------------------------------------------------------------
* Equal inverter loads on both latch outputs
XPIA  set_b     latch_a   vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNIA  set_b     latch_a   vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPIB  reset_b   latch_b   vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNIB  reset_b   latch_b   vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND SR latch: q = nand(set_b, q_b), q_b = nand(reset_b, q)
XPQ1  q         set_b     vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQ2  q         q_b       vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ1  q         set_b     q_m       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ2  q_m       q_b       vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQ3  q_b       reset_b   vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQ4  q_b       q         vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ3  q_b       reset_b   q_bm      vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ4  q_bm      q         vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Output buffer for one sg13g2_buf_1 input
XPO1  above_b   q         vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO1  above_b   q         vss       vss sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO2  above     above_b   vdd       vdd sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO2  above     above_b   vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_amp1_n   amp1_n   vss 5f
Cw_amp1_p   amp1_p   vss 5f
Cw_amp2_n   amp2_n   vss 3f
Cw_amp2_p   amp2_p   vss 3f
Cw_latch_a  latch_a  vss 2f
Cw_latch_b  latch_b  vss 2f
Cw_above    above    vss 5f
.ends dulna_comparator
