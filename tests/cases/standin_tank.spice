* ============================================================================
* standin_tank.spice         ideal switched tank in place of dulna_analog
* ============================================================================
* Element values are global parameters from the test header. In low gain
* (gain_low above vdd/2) the transconductance is scaled by low_gm_ratio,
* low_c is added to the tank and low_shunt_r across the input; a zero low_c
* or low_shunt_r adds nothing.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss

* ----------------------------------------------------------------------------
* Input termination
* ----------------------------------------------------------------------------
.if (input_l > 0)
Rin   rfin  rin_l  {input_r}
Lin   rin_l vss    {input_l}
.else
Rin   rfin  vss    {input_r}
.endif

* Low-gain input shunt
.if (low_shunt_r > 0)
Bshunt rfin vss  I = v(rfin)/{low_shunt_r} * u(v(gain_low) - {vdd/2})
.endif

* ----------------------------------------------------------------------------
* Transconductor and parallel tank
* ----------------------------------------------------------------------------
Bin   tank  vss  I = {input_gm}*v(rfin) * (1 + ({low_gm_ratio} - 1)*u(v(gain_low) - {vdd/2}))
Rt    tank  vss  {tank_r}
Lt    tank  vss  {tank_l}
Ct    tank  vss  {tank_c0}

* Binary bank. Each bit draws its capacitor's current from the tank while
* the code pin is above vdd/2. A B source does the switching, because the
* ideal switch S keeps its off resistance in an .ac run of this ngspice.
Ecopy tank_copy vss  tank vss  1
Vb0   tank_copy b0   0
Vb1   tank_copy b1   0
Vb2   tank_copy b2   0
Vb3   tank_copy b3   0
Cb0   b0    vss  {tank_step}
Cb1   b1    vss  {2*tank_step}
Cb2   b2    vss  {4*tank_step}
Cb3   b3    vss  {8*tank_step}
Bb0   tank  vss  I = i(Vb0) * u(v(code0) - {vdd/2})
Bb1   tank  vss  I = i(Vb1) * u(v(code1) - {vdd/2})
Bb2   tank  vss  I = i(Vb2) * u(v(code2) - {vdd/2})
Bb3   tank  vss  I = i(Vb3) * u(v(code3) - {vdd/2})

* Low-gain capacitance, switched as a bit
.if (low_c > 0)
Vblow tank_copy blow 0
Cblow blow  vss  {low_c}
Bblow tank  vss  I = i(Vblow) * u(v(gain_low) - {vdd/2})
.endif

* ----------------------------------------------------------------------------
* Output buffer and comparator level
* ----------------------------------------------------------------------------
Eout  out   vss  tank vss  1
Vabove above vss {above_level}

* ----------------------------------------------------------------------------
* Gate residuals
* ----------------------------------------------------------------------------
Evbn  vbn   vss  rfin vss  {vbn_share}
Eiref iref  vss  rfin vss  {iref_share}
.ends dulna_analog
