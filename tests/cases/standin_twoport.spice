* ============================================================================
* standin_twoport.spice      resistive two-port with a code-switched shunt
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above vdd vss

* ----------------------------------------------------------------------------
* Two-port
* ----------------------------------------------------------------------------
R1     rfin  vss  {port1_r}
Rf     rfin  out  {feedback_r}
Gfwd   out   vss  rfin vss  {forward_gm}
R2     out   vss  {port2_r}

* Extra shunt at out while code3 is high (shunt_sense 1) or low (-1)
Bshunt out   vss  I = v(out)/{shunt_r} * u({shunt_sense}*(v(code3) - {vdd/2}))

Rabove above vss  1k
.ends dulna_analog
