* ============================================================================
* standin_supply.spice       known supply load for the power bench
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above vdd vss
Rin    rfin  vss  50
Rabove above vss  1k

* No load at all when supply_r is 0
.if (supply_r > 0)
Rload  vdd   vss  {supply_r}
.endif
.ends dulna_analog
