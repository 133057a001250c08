dulna ac: gain, ripple and centre at the calibrated code, both gain modes
* ============================================================================
* ac.sp                      gain, ripple and gain step
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7 low=0

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port 0  dc 0 ac 1
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4

* Code search as the loop does it: most gain at 2.44 GHz, high gain
let best_code = -1
let best_gain = -1000
let k = 0
while k < 16
  alterparam code = $&k
  rusage time
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(v(out)/v(rfin))
  if gain > best_gain
    let best_gain = gain
    let best_code = k
  end
  destroy all
  let k = k + 1
end

* Calibrated code
alterparam code = $&best_code
rusage time
reset
ac lin 281 1.8e9 3.2e9
let gain = db(v(out)/v(rfin))
let slope = deriv(gain)
meas ac gain_db find gain at=2.44e9
meas ac fc when slope=0 fall=1
let fc_ghz = fc/1e9
echo "gain_db = $&gain_db"
echo "fc_ghz = $&fc_ghz"
set gain_high = "$&gain_db"
set fc_high = "$&fc"

* Share of the source swing left on the mirror's gates
let vbn_share = mag(v(xdut.vbn)/v(rfin))
let iref_share = mag(v(iref)/v(rfin))
meas ac vbn_residual find vbn_share at=2.44e9
meas ac iref_residual find iref_share at=2.44e9
echo "vbn_residual = $&vbn_residual"
echo "iref_residual = $&iref_residual"
ac lin 85 2.400e9 2.4835e9
let band = db(v(out)/v(rfin))
let ripple_db = vecmax(band) - vecmin(band)
echo "code = $&best_code"
echo "ripple_db = $&ripple_db"

* Low gain at the same code, since one calibration serves both modes
alterparam low = 1
rusage time
reset
ac lin 281 1.8e9 3.2e9
let gain = db(v(out)/v(rfin))
let slope = deriv(gain)
meas ac gain_low_db find gain at=2.44e9
meas ac fc_low when slope=0 fall=1
let fc_low_ghz = fc_low/1e9
let gain_step_db = $gain_high - gain_low_db
let centre_shift_pct = abs(fc_low/$fc_high - 1)*100
echo "gain_low_db = $&gain_low_db"
echo "fc_low_ghz = $&fc_low_ghz"
echo "gain_step_db = $&gain_step_db"
echo "centre_shift_pct = $&centre_shift_pct"
ac lin 85 2.400e9 2.4835e9
let band = db(v(out)/v(rfin))
let ripple_low_db = vecmax(band) - vecmin(band)
echo "ripple_low_db = $&ripple_low_db"
rusage time
.endc
.end
