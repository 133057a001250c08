* ============================================================================
* dulna_input.spice          common-gate input, cascode and mirror bias
* ============================================================================
.subckt dulna_input rfin tank iref vbn vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* M1: 33 fingers of M3's 6 um, so the ratio is exact by construction. N is 33,
*     not 30, because M1's VDS sits 0.25 V under M3's and costs 9 to 13% of
*     current over the corners at L 0.4 um. gm + gmb is 20 mS at 1.47 mA (tt).
XM1  casc vbn  rfin vss  sg13_lv_nmos w=198u l=0.4u  ng=33 as=38.52p ad=38.52p pd=216.8u ps=216.8u
* M2: short, so the cascode node stays small; wide enough that its VGS leaves M1 0.15 V
XM2  tank iref casc vss  sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p  ad=22.8p  pd=124.6u ps=145.2u

* ----------------------------------------------------------------------------
* Cascode mirror, two stacked diodes
* ----------------------------------------------------------------------------
* M3: one finger of M1, same length
XM3  vbn  vbn  src3 vss  sg13_lv_nmos w=6u   l=0.4u  ng=1  as=2.04p ad=2.04p pd=12.68u ps=12.68u
* M4: long channel in weak inversion, so V(iref) stays under 0.9 V at ss_cold
XM4  iref iref vbn  vss  sg13_lv_nmos w=100u l=4u    ng=4  as=26.5p ad=19p   pd=101.52u ps=152.12u
* Choke drop replica: 33 x 15.3 ohm, so M3's source sits where the choke puts M1's
XR3  src3 vss vss  rppd w=2u l=3.64u

* ----------------------------------------------------------------------------
* Gate decoupling
* ----------------------------------------------------------------------------
* 5 pF each, above 20 x Cgs of M1 and M2, so the gates stay at AC ground
XCG1 vbn  vss  cap_cmim w=58u l=58u
XCG2 iref vss  cap_cmim w=58u l=58u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_rfin  rfin vss  30f
Cw_casc  casc vss  15f
Cw_tank  tank vss  20f
Cw_vbn   vbn  vss  5f
Cw_iref  iref vss  5f
.ends dulna_input
