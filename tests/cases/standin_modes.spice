* ============================================================================
* standin_modes.spice        gain and iref with known settling after a change
* ============================================================================
* Element values are global parameters from the test header. out is
* v(rfin) times a mode level and an awake level. The mode level settles to
* mode_gain_high or mode_gain_low with time constant mode_tau, the awake
* level to 0 in power-down and to 1 out of it with time constant
* awake_tau. The gain peaks at code peak_code, 1% less a code away, so
* that the bench's code search has one answer.
*
* iref has a fast bump (1 and 3 ns) and a slow one (10 and 30 ns) after
* each change of gain_low, split by sign: after a rise the fast bump dips
* by iref_low_dip and the slow one rises by iref_low_rise, per unit of
* bump; after a fall the fast one rises by iref_high_rise and the slow one
* dips by iref_high_dip.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss
Rin    rfin  vss  50
Rabove above vss  1k

* ----------------------------------------------------------------------------
* Gain
* ----------------------------------------------------------------------------
Bmode  mode_target  vss  V = {mode_gain_high} + ({mode_gain_low} - {mode_gain_high})*v(gain_low)/{vdd}
Rmode  mode_target  mode 1k
Cmode  mode         vss  {mode_tau/1k}
Bawake awake_target vss  V = 1 - v(pd)/{vdd}
Rawake awake_target awake 1k
Cawake awake        vss  {awake_tau/1k}
Bcode  code         vss  V = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
Bout   out          vss  V = v(mode)*v(awake)*v(rfin)/(1 + 0.01*(v(code) - {peak_code})*(v(code) - {peak_code}))

* ----------------------------------------------------------------------------
* iref
* ----------------------------------------------------------------------------
Bedge  edge  vss  V = v(gain_low)/{vdd}
Rfast1 edge  fast1 1k
Cfast1 fast1 vss   1p
Rfast3 edge  fast3 1k
Cfast3 fast3 vss   3p
Rslow1 edge  slow1 1k
Cslow1 slow1 vss   10p
Rslow3 edge  slow3 1k
Cslow3 slow3 vss   30p
Biref  iref  vss  V = {iref_start}
+                 - {iref_low_dip}*max(v(fast1) - v(fast3), 0)
+                 + {iref_high_rise}*max(v(fast3) - v(fast1), 0)
+                 + {iref_low_rise}*max(v(slow1) - v(slow3), 0)
+                 - {iref_high_dip}*max(v(slow3) - v(slow1), 0)
.ends dulna_analog
