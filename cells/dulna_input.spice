* ============================================================================
* dulna_input.spice          common-gate input, cascode and mirror bias
* ============================================================================
.subckt dulna_input rfin tank iref vbn vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* M1: 50 fingers of M3's 4 um, so the ratio is set by finger count. M1's VDS
*     sits about 0.3 V under M3's, so the current ratio is about 43 (2.14 mA
*     at tt). 4 um fingers at 0.3 um keep M1 in moderate inversion, where gm
*     moves less with temperature than in weak inversion: 20.6 mS hot keeps
*     the noise figure, 32 mS cold keeps 1/gm above 31 ohm for S11.
XM1  casc vbn  rfin vss  sg13_lv_nmos w=200u l=0.3u  ng=50 as=31.2p ad=30p   pd=215u   ps=223.6u
* M2: short for a small cascode node, wide enough that its VGS leaves M1
*     0.16 V of VDS at ff, 1.08 V, 105 C
XM2  tank iref casc vss  sg13_lv_nmos w=320u l=0.13u ng=32 as=51p   ad=48p   pd=329.6u ps=350.2u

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
* the source swing over the corners. CG2 is 5.5 pF, about 11 Cgs of M2.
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
.ends dulna_input
