* ============================================================================
* dulna_analog.spice         LNA top with tank, bank and calibration front end
* ============================================================================
.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss

* ----------------------------------------------------------------------------
* Input stage and tank
* ----------------------------------------------------------------------------
XIN   rfin tank iref vbn gain_low pd vdd vss    dulna_input
XL1   rfin vss                                  dulna_choke
XL2   vdd  tank                                 dulna_coil
XBANK tank code3 code2 code1 code0 vdd vss      dulna_bank

* ----------------------------------------------------------------------------
* Output coupling
* ----------------------------------------------------------------------------
* 1 pF, 25 times the mixer pair's gate capacitance
XCO   tank out  cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Calibration front end
* ----------------------------------------------------------------------------
XDET  tank det_reset vdet vbn asleep vdd vss    dulna_detector
XTH   vdet track vbest vdd vss                  dulna_th
XCMP  vdet vbest strobe above asleep pd vdd vss dulna_comparator

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_tank  tank vss  40f
Cw_out   out  vss  10f
Cw_rfin  rfin vss  20f
.ends dulna_analog
