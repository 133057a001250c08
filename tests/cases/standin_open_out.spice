* ============================================================================
* standin_open_out.spice     faulty stand-in that leaves out unconnected
* ============================================================================

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss
Rin    rfin  vss  50
Rabove above vss  1k
Rvbn   vbn   vss  1k
.ends dulna_analog
