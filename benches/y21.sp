dulna y21: short-circuit transfer admittance of the input stage at 2.44 GHz
* ============================================================================
* y21.sp                     input stage alone, y-parameters at 2.44 GHz
* ============================================================================
.include $ROOT/benches/fixture.inc
.param low=0

* ----------------------------------------------------------------------------
* Bias, choke and ports
* ----------------------------------------------------------------------------
* The drive sits in series with the choke, so the choke keeps its DC drop.
* With the tank held at VDD, y21 = i2 / v1 however rfin is driven, and y11
* counts the stage alone, since Vrf carries only the stage's input current.
* In low gain the dump group's current goes to Vdd, not to Vtank.
Vdd    vdd      0       {vdd}
Vtank  tank     0       {vdd}
XREF   iref     vdd     0                      dulna_iref_source
XDUT   rfin     tank    iref vbn gain_low pd vdd 0 dulna_input
XL1    choke    0                              dulna_choke
Vrf    rfin     choke   dc 0 ac 1

* ----------------------------------------------------------------------------
* Mode pins through kit buffers
* ----------------------------------------------------------------------------
Vlow   low_src  0       {vdd*low}
Vpd    pd_src   0       0
XBL    gain_low low_src vdd 0                  sg13g2_buf_1
XBP    pd       pd_src  vdd 0                  sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* High gain
* ----------------------------------------------------------------------------
op
let itank_ma = -i(vtank)*1000
let vbn_v = v(vbn)
let viref_v = v(iref)
let vrfin_mv = v(rfin)*1000
echo "itank_ma = $&itank_ma"
echo "vbn_v = $&vbn_v"
echo "viref_v = $&viref_v"
echo "vrfin_mv = $&vrfin_mv"

* Port currents flow into the stage
ac lin 1 2.44e9 2.44e9
let y21 = -i(vtank)/v(rfin)
let y11 = -i(vrf)/v(rfin)
let y21_ms = mag(y21)*1000
let y21_re_ms = real(y21)*1000
let y21_im_ms = imag(y21)*1000
let y11_re_ms = real(y11)*1000
let y11_im_ms = imag(y11)*1000
echo "y21_ms = $&y21_ms"
echo "y21_re_ms = $&y21_re_ms"
echo "y21_im_ms = $&y21_im_ms"
echo "y11_re_ms = $&y11_re_ms"
echo "y11_im_ms = $&y11_im_ms"

* ----------------------------------------------------------------------------
* Low gain
* ----------------------------------------------------------------------------
* Every plot is dropped first, so a failed analysis leaves no vector behind
* to be printed as a low-gain figure.
destroy all
alterparam low = 1
rusage time
reset

op
let itank_low_ma = -i(vtank)*1000
echo "itank_low_ma = $&itank_low_ma"

ac lin 1 2.44e9 2.44e9
let y21_low = -i(vtank)/v(rfin)
let y11_low = -i(vrf)/v(rfin)
let y21_low_ms = mag(y21_low)*1000
let y21_low_re_ms = real(y21_low)*1000
let y21_low_im_ms = imag(y21_low)*1000
let y11_low_re_ms = real(y11_low)*1000
let y11_low_im_ms = imag(y11_low)*1000
echo "y21_low_ms = $&y21_low_ms"
echo "y21_low_re_ms = $&y21_low_re_ms"
echo "y21_low_im_ms = $&y21_low_im_ms"
echo "y11_low_re_ms = $&y11_low_re_ms"
echo "y11_low_im_ms = $&y11_low_im_ms"
rusage time
.endc
.end
