* ============================================================================
* dulna_input.spice          common-gate input, cascode and mirror bias
* ============================================================================
.subckt dulna_input rfin tank iref vbn gain_low pd vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* M1: 50 fingers of M3's 4 um, so the ratio is set by finger count. M1's VDS
*     sits about 0.3 V under M3's, so the current ratio is about 43 (2.14 mA
*     at tt). 4 um fingers at 0.3 um keep M1 in moderate inversion, where gm
*     moves less with temperature than in weak inversion: 20.6 mS hot keeps
*     the noise figure, 32 mS cold keeps 1/gm above 31 ohm for S11.
XM1  casc vbn  rfin vss  sg13_lv_nmos w=200u l=0.3u  ng=50 as=31.2p ad=30p   pd=215u   ps=223.6u
* M2: short for a small cascode node, 320 um in all so that its VGS leaves
*     M1 0.16 V of VDS at ff, 1.08 V, 105 C. Three groups of 10 um fingers:
*     a quarter always on the tank, three quarters switched on the tank, and
*     a dump group of the same width into vdd. Either mode has 320 um on, so
*     the cascode node, M1's VDS and 1/gm do not move, and low gain passes a
*     quarter of the current to the tank: 12 dB.
XM2T tank iref      casc vss  sg13_lv_nmos w=80u  l=0.13u ng=8  as=12.75p ad=12p   pd=82.4u  ps=87.6u
XM2S tank gate_tank casc vss  sg13_lv_nmos w=240u l=0.13u ng=24 as=38.25p ad=36p   pd=247.2u ps=262.6u
XM2D vdd  gate_dump casc vss  sg13_lv_nmos w=240u l=0.13u ng=24 as=38.25p ad=36p   pd=247.2u ps=262.6u

* ----------------------------------------------------------------------------
* Gain step
* ----------------------------------------------------------------------------
* Each switched group's gate is the output of an inverter supplied from iref,
* so an on gate sits at V(iref) and an off gate at vss. Their thresholds
* nearly meet across the 0.7 to 0.9 V of iref, so the two devices hardly
* conduct together and iref is not shorted during a change.
* 8 um drivers: a 0.3 ns edge into the 0.4 pF of each driver pair
XIGP glb  gain_low vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XIGN glb  gain_low vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIHP gl   glb      vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XIHN gl   glb      vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 160 um: about 30 ohm, which leaves an on gate 8% of the cascode node's
* swing (y21 1% under a plain M2). The n-well is on iref, so the switch has
* no body effect and goes down with iref in power-down.
XSTP gate_tank gl   iref iref sg13_lv_pmos w=160u l=0.13u ng=16 as=25.5p ad=24p ps=175.1u pd=164.8u
XSDP gate_dump glb  iref iref sg13_lv_pmos w=160u l=0.13u ng=16 as=25.5p ad=24p ps=175.1u pd=164.8u
* 16 um: an off tank segment's gate couples to the tank through its
* gate-drain overlap, and stays under 6% of the cascode node's swing
XSTN gate_tank gl   vss  vss  sg13_lv_nmos w=16u  l=0.13u ng=4  as=4.4p  ad=3.2p  ps=33.2u   pd=24.8u
XSDN gate_dump glb  vss  vss  sg13_lv_nmos w=16u  l=0.13u ng=4  as=4.4p  ad=3.2p  ps=33.2u   pd=24.8u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The pull-downs take the reference current and discharge CG1 and CG2, so
* M1 to M4 and every vbn-fed tail carry only leakage. No switch sits in
* series with the reference, whose source keeps 0.18 V at ss_cold.
* iref pull-down: 0.3 kohm, 15 mV at 50 uA
XPDI iref pd   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u
* vbn pull-down: about 0.6 kohm, so CG1 empties in some 5 ns; it carries no
* steady current once M4 is off
XPDB vbn  pd   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u

* ----------------------------------------------------------------------------
* Cascode mirror, two stacked diodes
* ----------------------------------------------------------------------------
* M3: one finger of M1
XM3  vbn  vbn  src3 vss  sg13_lv_nmos w=4u   l=0.3u  ng=1  as=1.2p  ad=1.2p  pd=8.6u   ps=8.6u
* M4: long and wide, deep in weak inversion, so V(iref) stays under 0.9 V
*     at ss_cold while M2's gate still sits high enough for M1's VDS
XM4  iref iref vbn  vss  sg13_lv_nmos w=480u l=4u    ng=24 as=78p   ad=72p   pd=487.2u ps=527.8u
* Choke drop replica: about 43 x 15.3 ohm, so M3's source sits where the
* choke puts M1's
XR3  src3 vss vss  rppd w=2u l=5u

* ----------------------------------------------------------------------------
* Gate decoupling
* ----------------------------------------------------------------------------
* Each gate capacitor is a set of 30 um MIMs (1.37 pF each), as drawn. CG1
* is 8.2 pF, about 11 Cgs of M1, and the extracted gate keeps 8 to 11% of
* the source swing over the corners. CG2 is 5.5 pF, about 11 Cgs of M2,
* with 2.7 pF more of group MIM.
XCG1A vbn  vss  cap_cmim w=30u l=30u
XCG1B vbn  vss  cap_cmim w=30u l=30u
XCG1C vbn  vss  cap_cmim w=30u l=30u
XCG1D vbn  vss  cap_cmim w=30u l=30u
XCG1E vbn  vss  cap_cmim w=30u l=30u
XCG1F vbn  vss  cap_cmim w=30u l=30u
XCG2A iref vss  cap_cmim w=30u l=30u
XCG2B iref vss  cap_cmim w=30u l=30u
XCG2C iref vss  cap_cmim w=30u l=30u
XCG2D iref vss  cap_cmim w=30u l=30u
* Group MIMs and a gate-oxide decap under them: a gain step charges one
* 240 um gate group and its wiring from iref. With 8.2 pF of MIM alone the
* extracted stage moved iref by 29 to 34 mV. The decap's oxide gives about
* 2.9 pF more in 480 um2. It stays inverted at every corner and crossing,
* where iref sits 0.56 V or more above vss, and 2 um fingers keep the time
* constant of its channel near 0.5 ns.
XCG2E iref vss  cap_cmim w=30u l=30u
XCG2F iref vss  cap_cmim w=30u l=30u
XCG2M vss  iref vss  vss  sg13_lv_nmos w=240u l=2u ng=24 as=45.6p ad=45.6p ps=297.6u pd=297.6u
.ends dulna_input
