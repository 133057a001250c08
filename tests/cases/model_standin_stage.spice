* ============================================================================
* model_standin_stage.spice  input stage as a two-port of either gain mode
* ============================================================================
* Element values are global parameters from the test header: gNN_high,
* cNN_high, gNN_low and cNN_low give yNN = gNN + j omega cNN in each mode.
* B sources do the switching, since the ideal switch S keeps its off
* resistance in an .ac run. pd above vdd/2 takes every current away.

.subckt dulna_input rfin tank iref vbn gain_low pd vdd vss

* ----------------------------------------------------------------------------
* Mode levels
* ----------------------------------------------------------------------------
Blow   low       vss  v = u(v(gain_low) - {vdd/2})
Bon    on        vss  v = 1 - u(v(pd) - {vdd/2})

* ----------------------------------------------------------------------------
* Quadrature currents
* ----------------------------------------------------------------------------
* Copies of the pin and tank voltages drive 1 pF each. The current of that
* capacitor, scaled, is the j omega C part of each admittance.
Epin   pin_copy  vss  rfin vss  1
Vpin   pin_copy  pin_cap  0
Cpin   pin_cap   vss  1p
Etank  tank_copy vss  tank vss  1
Vtank  tank_copy tank_cap 0
Ctank  tank_cap  vss  1p

* ----------------------------------------------------------------------------
* Admittances
* ----------------------------------------------------------------------------
Bin    rfin vss  I = v(on)*(v(rfin)*({g11_high}*(1 - v(low)) + {g11_low}*v(low))
+                  + i(Vpin)*1e12*({c11_high}*(1 - v(low)) + {c11_low}*v(low)))
Bfwd   tank vss  I = v(on)*(v(rfin)*({g21_high}*(1 - v(low)) + {g21_low}*v(low))
+                  + i(Vpin)*1e12*({c21_high}*(1 - v(low)) + {c21_low}*v(low)))
Bout   tank vss  I = v(on)*(v(tank)*({g22_high}*(1 - v(low)) + {g22_low}*v(low))
+                  + i(Vtank)*1e12*({c22_high}*(1 - v(low)) + {c22_low}*v(low)))

* ----------------------------------------------------------------------------
* Bias pins
* ----------------------------------------------------------------------------
Riref  iref vss  10k
Rvbn   vbn  vss  10k
Rvdd   vdd  vss  100k
.ends dulna_input
