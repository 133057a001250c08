dulna comparator input offset
* ============================================================================
* comparator_offset.sp       comparator threshold by a slow input ramp
* ============================================================================
.param common=0.34

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
Vaux  vdd   0 {vdd}
Vblk  vdd_blk 0 {vdd}
* vdet sweeps 6 mV around vbest in 2.4 us, 50 uV per strobe
Vdet  vdet  0 pwl(0 {common-3m} 2400n {common+3m})
Vbest vbest 0 {common}

* ----------------------------------------------------------------------------
* Strobe and load
* ----------------------------------------------------------------------------
Vstb  strobe_src 0 pulse(0 {vdd} 15n 0.1n 0.1n 9.9n 20n)
XBS   strobe strobe_src vdd 0 sg13g2_buf_1
XCMP  vdet vbest strobe above vdd_blk 0 dulna_comparator
XLOAD above_load above vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(above)
tran 10p 2400n

* First strobe that reads vdet above vbest. The start value of the output
* latch is arbitrary, so edges before the first strobe are skipped. The
* threshold is taken half a step before that strobe.
meas tran first_high when v(above)=0.5 rise=1 td=30n
let offset_mv = -3 + 6*(first_high - 10.5e-9)/2400e-9
echo "offset_mv = $&offset_mv"
.endc
.end
