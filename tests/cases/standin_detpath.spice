* ============================================================================
* standin_detpath.spice      square-law detector, ideal hold and comparator
* ============================================================================
* Element values are global parameters from the test header. vdet is
* det_offset + det_k (v(tank) - v(vdd))^2 through three first-order filters
* of time constant det_tau each, buffered from one another, so that it
* keeps a ripple at twice the carrier. The hold node tracks vdet +
* hold_pedestal while track is high, and keeps hold_coupling of vdet's
* movement while held. The hold and the comparator see vdet through two
* more poles of 1 ns each, which leave about a thousandth of the ripple, so
* that neither the held level nor a decision depends on its phase.

.subckt dulna_detector tank det_reset vdet vbn asleep vdd vss
Bsquare square vss   V = {det_offset} + {det_k}*(v(tank) - v(vdd))**2
Rfilter1 square  filter1 1k
Cfilter1 filter1 vss     {det_tau/1k}
Ebuffer1 buffer1 vss     filter1 vss 1
Rfilter2 buffer1 filter2 1k
Cfilter2 filter2 vss     {det_tau/1k}
Ebuffer2 buffer2 vss     filter2 vss 1
Rfilter3 buffer2 filter3 1k
Cfilter3 filter3 vss     {det_tau/1k}
Evdet    vdet    vss     filter3 vss 1
Rsupply vdd    vss   {vdd/det_current}
Rsleep  asleep vss   10k
.ends dulna_detector

.subckt dulna_th vdet track vbest vdd vss
Xsmooth vdet    level vss standin_smooth
Btrack  vbest  vss   I = (v(vbest) - v(level) - {hold_pedestal})*(v(track) > {vdd/2} ? 0.01 : 1e-12)
Ccouple level  vbest {hold_coupling*1p}
Chold   vbest  vss   {(1 - hold_coupling)*1p}
.ends dulna_th

.subckt dulna_comparator vdet vbest strobe above sleep pd vdd vss
Xsmooth vdet    level vss standin_smooth
Babove  above  vss   V = (v(level) - v(vbest) > 0 ? {vdd} : 0)
.ends dulna_comparator

* Two poles of 1 ns and a buffer
.subckt standin_smooth in out vss
Rsmooth1 in      smooth1 1k
Csmooth1 smooth1 vss     1p
Esmooth  copy    vss     smooth1 vss 1
Rsmooth2 copy    smooth2 1k
Csmooth2 smooth2 vss     1p
Eout     out     vss     smooth2 vss 1
.ends standin_smooth

.subckt dulna_input rfin tank iref vbn gain_low pd vdd vss
Rrfin   rfin   vss   50
Rtank   tank   vss   1k
Riref   iref   vss   10k
Vvbn    vbn    vss   0.5
.ends dulna_input
