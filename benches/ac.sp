dulna ac: gain, ripple and centre over the bank codes
* ============================================================================
* ac.sp                      gain, ripple and tuning range
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port 0  dc 0 ac 1
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above vdd 0 dulna_static_drive code={code}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4

* Code search as the loop does it: most gain at 2.44 GHz
let best_code = -1
let best_gain = -1000
let centre = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 281 1.8e9 3.2e9
  let gain = db(v(out)/v(rfin))
  let slope = deriv(gain)
  meas ac gain_centre find gain at=2.44e9
  meas ac peak when slope=0 fall=1
  let centre[k] = peak
  if gain_centre > best_gain
    let best_gain = gain_centre
    let best_code = k
  end
  destroy all
  let k = k + 1
end

* Calibrated code
alterparam code = $&best_code
reset
ac lin 281 1.8e9 3.2e9
let gain = db(v(out)/v(rfin))
let slope = deriv(gain)
meas ac gain_db find gain at=2.44e9
meas ac fc when slope=0 fall=1
let fc_ghz = fc/1e9
echo "gain_db = $&gain_db"
echo "fc_ghz = $&fc_ghz"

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
let fc0_ghz = centre[0]/1e9
let fc15_ghz = centre[15]/1e9
let tune_up_pct = (centre[0]/2.44e9 - 1)*100
let tune_down_pct = (1 - centre[15]/2.44e9)*100
echo "code = $&best_code"
echo "ripple_db = $&ripple_db"
echo "fc0_ghz = $&fc0_ghz"
echo "fc15_ghz = $&fc15_ghz"
echo "tune_up_pct = $&tune_up_pct"
echo "tune_down_pct = $&tune_down_pct"
.endc
.end
