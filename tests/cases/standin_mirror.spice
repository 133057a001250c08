* ============================================================================
* standin_mirror.spice       ideal current copy and cascode node for bias
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above vdd vss

* Reference current sensed into a resistor
Vsense iref  iref_load  0
Rref   iref_load vss    {iref_r}

* M1 current, a scaled copy of it, into the choke resistance
Fcopy  vss   rfin  Vsense  {mirror_gain}
Rchoke rfin  vss   {choke_r}

Rabove above vss   1k
XIN    rfin  vss   standin_cascode
.ends dulna_analog

* Cascode node a fixed step above rfin
.subckt standin_cascode rfin vss
Ecasc  casc  head  rfin vss  1
Vhead  head  vss   {head_v}
.ends standin_cascode
