* ============================================================================
* standin_detpath.spice      square-law detector, ideal hold and comparator
* ============================================================================
* Element values are global parameters from the test header. vdet is
* det_offset + det_k (v(tank) - v(vdd))^2 through three first-order filters
* of time constant det_tau each. The hold node tracks vdet + hold_pedestal while
* track is high, and keeps hold_coupling of vdet's movement while held.

.subckt dulna_detector tank det_reset vdet vbn vdd vss
Bsquare square vss   V = {det_offset} + {det_k}*(v(tank) - v(vdd))**2
Rfilter1 square filter1 1k
Cfilter1 filter1 vss  {det_tau/1k}
Rfilter2 filter1 filter2 1k
Cfilter2 filter2 vss  {det_tau/1k}
Efilter  buffer  vss  filter2 vss 1
Rfilter3 buffer filter3 1k
Cfilter3 filter3 vss  {det_tau/1k}
Evdet    vdet    vss  filter3 vss 1
Rsupply vdd    vss   {vdd/det_current}
.ends dulna_detector

.subckt dulna_th vdet track vbest vdd vss
Btrack  vbest  vss   I = (v(vbest) - v(vdet) - {hold_pedestal})*(v(track) > {vdd/2} ? 0.01 : 1e-12)
Ccouple vdet   vbest {hold_coupling*1p}
Chold   vbest  vss   {(1 - hold_coupling)*1p}
.ends dulna_th

.subckt dulna_comparator vdet vbest strobe above vdd vss
Babove  above  vss   V = (v(vdet) - v(vbest) > 0 ? {vdd} : 0)
.ends dulna_comparator

.subckt dulna_input rfin tank iref vbn vss
Rrfin   rfin   vss   50
Rtank   tank   vss   1k
Riref   iref   vss   10k
Vvbn    vbn    vss   0.5
.ends dulna_input
