* ============================================================================
* inductors.spice            lumped choke and tank coil
* ============================================================================
* The kit has no inductor model. Each coil is an inductance with the series
* resistance that gives its quality factor at 2.44 GHz (R = 2 pi f L / Q).

* ----------------------------------------------------------------------------
* Input choke  10 nH, Q 10
* ----------------------------------------------------------------------------
.subckt dulna_choke a b
L1  a n  10n
R1  n b  15.33
.ends dulna_choke

* ----------------------------------------------------------------------------
* Tank coil  2 nH, Q 12
* ----------------------------------------------------------------------------
.subckt dulna_coil a b
L1  a n  2n
R1  n b  2.555
.ends dulna_coil
