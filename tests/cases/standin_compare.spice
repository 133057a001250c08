* ============================================================================
* standin_compare.spice      ideal track-and-hold and comparator
* ============================================================================
* Element values are global parameters from the test header. The hold node
* tracks vdet plus hold_pedestal while track is high, and above is high
* while vdet exceeds vbest by more than cmp_offset.

.subckt dulna_th vdet track vbest vdd vss
Btrack vbest  vss   I = (v(vbest) - v(vdet) - {hold_pedestal})*(v(track) > {vdd/2} ? 0.01 : 1e-12)
Chold  vbest  vss   1p
.ends dulna_th

.subckt dulna_comparator vdet vbest strobe above sleep pd vdd vss
Babove above  vss   V = (v(vdet) - v(vbest) > {cmp_offset} ? {vdd} : 0)
.ends dulna_comparator
