* ============================================================================
* standin_detloop.spice      detector with a known wake-up and bias loop
* ============================================================================
* Element values are global parameters from the test header. vdet rises
* from 0 to det_final with time constant det_tau once det_reset falls. The
* loop node bias follows vbn through a series RLC with damping det_zeta at
* 50 MHz, so a step of vbn overshoots by exp(-pi zeta / sqrt(1 - zeta^2)).

.subckt dulna_detector tank det_reset vdet vbn asleep vdd vss
Bwake  wake   vss   V = {det_final}*(v(det_reset) < {vdd/2} ? 1 : 0)
Rwake  wake   slow  10k
Cwake  slow   vss   {det_tau/10k}
Evdet  vdet   vss   slow vss 1
Edrive drive  vss   vbn vss {bias_gain}
Rloop  drive  mid   {2*det_zeta*sqrt(loop_l/1p)}
Lloop  mid    bias  {loop_l}
Cloop  bias   vss   1p
Rtank  tank   vss   10k
Rsleep asleep vss   10k
.ends dulna_detector

.subckt dulna_th vdet track vbest vdd vss
Chold  vbest  vss   1p
Rhold  vbest  vss   1meg
.ends dulna_th

.subckt dulna_comparator vdet vbest strobe above sleep pd vdd vss
Rabove above  vss   10k
.ends dulna_comparator

.subckt dulna_input rfin tank iref vbn gain_low pd vdd vss
Rrfin  rfin   vss   50
Rtank  tank   vss   1k
Riref  iref   vss   10k
Vvbn   vbn    vss   0.5
.ends dulna_input
