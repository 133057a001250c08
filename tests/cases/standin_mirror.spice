* ============================================================================
* standin_mirror.spice       ideal current copy and cascode node for bias
* ============================================================================
* Element values are global parameters from the test header. In low gain
* the copy is low_mirror_gain and the cascode node low_head_v above rfin.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss

* Reference current sensed into a resistor
Vsense iref  iref_load  0
Rref   iref_load vss    {iref_r}

* M1 current, a scaled copy of it, into the choke resistance
Bcopy  vss   rfin  I = i(Vsense)*({mirror_gain} + ({low_mirror_gain} - {mirror_gain})
+                  *u(v(gain_low) - {vdd/2}))
Rchoke rfin  vss   {choke_r}

Rabove above vss   1k
XIN    rfin  gain_low vss  standin_cascode
.ends dulna_analog

* Cascode node a fixed step above rfin, another in low gain
.subckt standin_cascode rfin gain_low vss
Ecasc  casc  head  rfin vss  1
Bhead  head  vss   V = {head_v} + ({low_head_v} - {head_v})*u(v(gain_low) - {vdd/2})
.ends standin_cascode
