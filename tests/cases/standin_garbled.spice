* ============================================================================
* standin_garbled.spice      faulty stand-in with a port missing
* ============================================================================

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd
Rin    rfin  0    50
Eout   out   0    rfin 0  2
.ends dulna_analog
