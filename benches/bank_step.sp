dulna bank_step: centre step of the tuning bank between codes 7 and 8
* ============================================================================
* bank_step.sp               bank centre step with the tank coil
* ============================================================================
.include $ROOT/benches/fixture.inc
.param code=7

* ----------------------------------------------------------------------------
* Supply, code drivers and the two banks
* ----------------------------------------------------------------------------
* XTANK resonates with the coil and is fed by an AC current, so |v(tank)| is
* the tank impedance. XCAP has its tank held at VDD by an AC source, and its
* current gives the bank's own capacitance and Q.
Vdd    vdd   0     {vdd}
XDRV   code3 code2 code1 code0 rst trk stb 0 gl pd vdd 0 dulna_static_drive code={code}
XTANK  tank  code3 code2 code1 code0 vdd 0 dulna_bank
XL     tank  vdd   dulna_coil
Iin    0     tank  dc 0 ac 1
XCAP   plate code3 code2 code1 code0 vdd 0 dulna_bank
Vplate plate vdd   dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4

let fc = vector(16)
let rtank = vector(16)
let cbank = vector(16)
let qbank = vector(16)

foreach k 0 7 8 15
  alterparam code = $k
  rusage time
  reset

  * Peak of |Z| on a coarse sweep, then on a fine one around it
  ac lin 601 1.6e9 3.4e9
  let zmag = mag(v(tank))
  let slope = deriv(zmag)
  meas ac coarse_$k when slope=0 fall=1
  let lower = coarse_$k - 15e6
  let upper = coarse_$k + 15e6
  ac lin 301 $&lower $&upper
  let zmag = mag(v(tank))
  let slope = deriv(zmag)
  meas ac peak_$k when slope=0 fall=1
  meas ac zpeak_$k max zmag
  let fc[$k] = peak_$k
  let rtank[$k] = zpeak_$k

  * Bank admittance at 2.44 GHz; the source current flows into the bank
  ac lin 1 2.44e9 2.44e9
  let ybank = -i(vplate)
  let cbank[$k] = imag(ybank)/(2*pi*2.44e9)
  let qbank[$k] = imag(ybank)/real(ybank)
end

let fc7_ghz = fc[7]/1e9
let fc8_ghz = fc[8]/1e9
let fc0_ghz = fc[0]/1e9
let fc15_ghz = fc[15]/1e9
let step_pct = (fc[7]/fc[8] - 1)*100
let rtank7_ohm = rtank[7]
let c0_ff = cbank[0]*1e15
let c7_ff = cbank[7]*1e15
let c8_ff = cbank[8]*1e15
let c15_ff = cbank[15]*1e15
let q0 = qbank[0]
let q7 = qbank[7]
let q15 = qbank[15]
echo "fc7_ghz = $&fc7_ghz"
echo "fc8_ghz = $&fc8_ghz"
echo "step_pct = $&step_pct"
echo "rtank7_ohm = $&rtank7_ohm"
echo "fc0_ghz = $&fc0_ghz"
echo "fc15_ghz = $&fc15_ghz"
echo "c0_ff = $&c0_ff"
echo "c7_ff = $&c7_ff"
echo "c8_ff = $&c8_ff"
echo "c15_ff = $&c15_ff"
echo "q0 = $&q0"
echo "q7 = $&q7"
echo "q15 = $&q15"
rusage time
.endc
.end
