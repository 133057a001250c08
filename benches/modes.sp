dulna modes: gain-mode changes and wake-up from power-down, core transient
* ============================================================================
* modes.sp                   mode change and wake-up of the core
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* gain_low rises at 100 ns and falls at 300 ns. pd is high from 500 to
* 560 ns, long enough for the pull-downs to empty CG1 and CG2, and the run
* ends 1 us after it falls.
.param to_low=100n to_high=300n sleep=500n wake=560n stop=1570n
.csparam to_low={to_low}
.csparam to_high={to_high}
.csparam sleep={sleep}
.csparam wake={wake}
.csparam stop={stop}
.csparam vdd={vdd}

* -25 dBm available from 50 ohm is 35.57 mV peak at the open source
.param tone=35.57m

* The tone is off from pd's rise until 35 ns before the wake-up window,
* which ends 1 us after wake. The tank's envelope settles with 2Q/omega,
* about 1.3 ns, so 35 ns is over twenty of those, and the wake row reads the
* same gain as with the tone on throughout (0.0510 against 0.0513 dB of
* wake error at tt). The tone stays on through both mode changes, where it
* adds about 1 mV to the iref excursion. Without the tone the steps are
* cheaper: 133 against 154 s of CPU at tt.
.param lead=35n

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port src dc 0 ac 1
Btone  src  0  v = {tone}*sin(2*pi*2.44e9*time)*v(gate)
Vgate  gate 0  pwl(0 1 {sleep} 1 {sleep+1n} 0 {wake+1u-lead} 0 {wake+1u-lead+1n} 1)
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above unused_gl unused_pd vdd 0 dulna_static_drive
+      code={code}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

* ----------------------------------------------------------------------------
* Mode pins through kit buffers
* ----------------------------------------------------------------------------
Vgl    gl_src 0 pwl(0 0 {to_low} 0 {to_low+100p} {vdd} {to_high} {vdd} {to_high+100p} 0)
Vpd    pd_src 0 pwl(0 0 {sleep} 0 {sleep+100p} {vdd} {wake} {vdd} {wake+100p} 0)
XBG    gl     gl_src vdd 0 sg13g2_buf_1
XBP    pd     pd_src vdd 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4

* Calibrated code, as the ac bench finds it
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
alterparam code = $&best_code
rusage time
reset
echo "code = $&best_code"

save v(out) v(rfin) v(iref)
tran 10p $&stop 0 20p

* Gain from the pin to the mixer gate over the 12 whole cycles that end at
* each time of interest
let omega = 2*pi*2.44e9
let window = 12/2.44e9
let out_sin = v(out)*sin(omega*time)
let out_cos = v(out)*cos(omega*time)
let in_sin = v(rfin)*sin(omega*time)
let in_cos = v(rfin)*cos(omega*time)
let ends = vector(5)
let ends[0] = to_high
let ends[1] = to_low + 100n
let ends[2] = sleep
let ends[3] = to_high + 100n
let ends[4] = wake + 1u
let gain = vector(5)
let k = 0
while k < 5
  let till = ends[k]
  let from = till - window
  meas tran out_s integ out_sin from=$&from to=$&till
  meas tran out_c integ out_cos from=$&from to=$&till
  meas tran in_s integ in_sin from=$&from to=$&till
  meas tran in_c integ in_cos from=$&from to=$&till
  let gain[k] = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
  let k = k + 1
end

* Error 100 ns after each change against the level that the mode settles
* to, and 1 us after wake-up against the high-gain level before pd
let gain_high_db = gain[2]
let gain_low_db = gain[0]
let mode_low_error_db = abs(gain[1] - gain[0])
let mode_high_error_db = abs(gain[3] - gain[2])
let wake_error_db = abs(gain[4] - gain[2])

* iref excursion after each change from its level just before, the larger
* of the dip and the rise
let before_low = to_low - 1n
let before_high = to_high - 1n
meas tran iref_low_start find v(iref) at=$&before_low
meas tran iref_low_min min v(iref) from=$&to_low to=$&to_high
meas tran iref_low_max max v(iref) from=$&to_low to=$&to_high
meas tran iref_high_start find v(iref) at=$&before_high
meas tran iref_high_min min v(iref) from=$&to_high to=$&sleep
meas tran iref_high_max max v(iref) from=$&to_high to=$&sleep
let iref_low_mv = (iref_low_start - iref_low_min)*1000
if (iref_low_max - iref_low_start)*1000 > iref_low_mv
  let iref_low_mv = (iref_low_max - iref_low_start)*1000
end
let iref_high_mv = (iref_high_start - iref_high_min)*1000
if (iref_high_max - iref_high_start)*1000 > iref_high_mv
  let iref_high_mv = (iref_high_max - iref_high_start)*1000
end

echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
echo "mode_low_error_db = $&mode_low_error_db"
echo "mode_high_error_db = $&mode_high_error_db"
echo "wake_error_db = $&wake_error_db"
echo "iref_low_mv = $&iref_low_mv"
echo "iref_high_mv = $&iref_high_mv"
rusage time
.endc
.end
