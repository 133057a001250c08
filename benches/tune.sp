dulna tune: centre at codes 0 and 15, tuning range about 2.44 GHz
* ============================================================================
* tune.sp                    tuning range of the bank with the tank
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=0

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
+      code={code} low=0
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4

* Gain peak at the two end codes
let centre = vector(2)
let n = 0
foreach k 0 15
  alterparam code = $k
  rusage time
  reset
  ac lin 281 1.8e9 3.2e9
  let gain = db(v(out)/v(rfin))
  let slope = deriv(gain)
  meas ac peak when slope=0 fall=1
  let centre[n] = peak
  destroy all
  let n = n + 1
end
let fc0_ghz = centre[0]/1e9
let fc15_ghz = centre[1]/1e9
let tune_up_pct = (centre[0]/2.44e9 - 1)*100
let tune_down_pct = (1 - centre[1]/2.44e9)*100
echo "fc0_ghz = $&fc0_ghz"
echo "fc15_ghz = $&fc15_ghz"
echo "tune_up_pct = $&tune_up_pct"
echo "tune_down_pct = $&tune_down_pct"
rusage time
.endc
.end
