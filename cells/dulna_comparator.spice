* ============================================================================
* dulna_comparator.spice     preamp, StrongARM latch and output latch
* ============================================================================
.subckt dulna_comparator vdet vbest strobe above vdd vss

* ----------------------------------------------------------------------------
* Preamp bias
* ----------------------------------------------------------------------------
* Always on: a tail switched with the detector would move the hold node
* through the gate capacitance of the first pair.
* 320 kohm: 2 uA reference at tt
XPBR  pbias     pbias     vdd       vdd sg13_lv_pmos w=4u   l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBR  pbias     vss       vss rppd w=0.5u l=624u

* ----------------------------------------------------------------------------
* Preamp, first stage
* ----------------------------------------------------------------------------
* Tails mirror the reference four times: 8 uA each stage
XPA0  amp1_src  pbias     vdd       vdd sg13_lv_pmos w=16u  l=2u    ng=4  as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 400 um2 each: 0.16 mV sigma of the pair; 2.5 um keeps the threshold low
* enough for vdet up to 0.7 V at ff_cold
XPA1  casc_n    vdet      amp1_src  vdd sg13_lv_pmos w=160u l=2.5u  ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XPA2  casc_p    vbest     amp1_src  vdd sg13_lv_pmos w=160u l=2.5u  ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* Cascodes, gates on vss: the output swing must not reach vbest through the
* gate-drain capacitance of XPA2 (0.45 pF), or the held vbest would follow it
XPC1  amp1_n    vss       casc_n    vdd sg13_lv_pmos w=40u  l=0.3u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPC2  amp1_p    vss       casc_p    vdd sg13_lv_pmos w=40u  l=0.3u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 50 kohm, 193 um2 each: 0.2 V drop, below the cascode sources, gain 5.5.
* Their 0.14% sigma adds 0.08 mV at the input.
XRA1  amp1_n    vss       vss rppd w=1u l=193u
XRA2  amp1_p    vss       vss rppd w=1u l=193u

* ----------------------------------------------------------------------------
* Preamp, second stage
* ----------------------------------------------------------------------------
* Divides the latch offset by the gain of both stages and takes the latch kick.
* 64 um2 pair: its 0.4 mV sigma is divided by the first-stage gain.
XPB0  amp2_src  pbias     vdd       vdd sg13_lv_pmos w=16u  l=2u    ng=4  as=4.24p ad=3.04p ps=26.12u pd=17.52u
XPB1  amp2_n    amp1_n    amp2_src  vdd sg13_lv_pmos w=32u  l=2u    ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
XPB2  amp2_p    amp1_p    amp2_src  vdd sg13_lv_pmos w=32u  l=2u    ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 60 kohm: 0.25 V at the latch inputs, gain 4.6
XRB1  amp2_n    vss       vss rppd w=1u l=232u
XRB2  amp2_p    vss       vss rppd w=1u l=232u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* PMOS input, since the preamp outputs sit near 0.25 V. Outputs reset low.
* 16 um2 inputs: 0.8 mV sigma, 0.03 mV after the preamp gain of 25.
* Latch and reset devices are near minimum size.
XPCK  strobe_b  strobe    vdd       vdd sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCK  strobe_b  strobe    vss       vss sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLT  latch_src strobe_b  vdd       vdd sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
* amp2_p falls when vdet is above vbest, so its side wins and latch_a rises
XPLA  node_a    amp2_p    latch_src vdd sg13_lv_pmos w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
XPLB  node_b    amp2_n    latch_src vdd sg13_lv_pmos w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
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
