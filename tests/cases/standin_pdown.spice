* ============================================================================
* standin_pdown.spice        supply currents awake and in power-down
* ============================================================================
* Element values are global parameters from the test header. Awake, the
* supply gives lna_current through the choke's 15.33 ohm and front_current
* to vss. In power-down it gives leak_current plus leak_step for each unit
* of the code on the pins, so that each window of the bench has its own
* current.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss
Blna   vdd   rfin I = {lna_current}*(1 - v(pd)/{vdd})
Rchoke rfin  vss  15.33
Bfront vdd   vss  I = {front_current}*(1 - v(pd)/{vdd})
Bleak  vdd   vss  I = v(pd)/{vdd}*({leak_current}
+                 + {leak_step}*(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd})
Vabove above vss  0
Riref  iref  vss  10k
.ends dulna_analog
