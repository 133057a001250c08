* ============================================================================
* standin_supply.spice       known supply load for the power bench
* ============================================================================
* Element values are global parameters from the test header. The load is
* supply_r in high gain and low_supply_r in low gain.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss
Rin    rfin  vss  50
Rabove above vss  1k

* No load at all when supply_r is 0
.if (supply_r > 0)
Bload  vdd   vss  I = v(vdd)/{supply_r} + v(vdd)*(1/{low_supply_r} - 1/{supply_r})*u(v(gain_low) - {vdd/2})
.endif
.ends dulna_analog
