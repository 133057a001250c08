* ============================================================================
* standin_twoport.spice      resistive two-port with a code-switched shunt
* ============================================================================
* Element values are global parameters from the test header. In low gain
* the forward transconductance is scaled by low_gm_ratio, and the shunt
* follows low_shunt_sense in place of shunt_sense.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss

* ----------------------------------------------------------------------------
* Two-port
* ----------------------------------------------------------------------------
R1     rfin  vss  {port1_r}
Rf     rfin  out  {feedback_r}
Bfwd   out   vss  I = {forward_gm}*v(rfin) * (1 + ({low_gm_ratio} - 1)*u(v(gain_low) - {vdd/2}))
R2     out   vss  {port2_r}

* Extra shunt at out while code3 is high (sense 1) or low (-1)
Bshunt out   vss  I = v(out)/{shunt_r} * u(({shunt_sense} + ({low_shunt_sense} - {shunt_sense})
+                   *u(v(gain_low) - {vdd/2}))*(v(code3) - {vdd/2}))

Rabove above vss  1k
.ends dulna_analog
