dulna compress: input 1 dB compression at 2.44 GHz in both gain modes
* ============================================================================
* compress.sp                stepped-power tone, gain against level
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7 low=0

* ----------------------------------------------------------------------------
* Stepped tone
* ----------------------------------------------------------------------------
* The first step is the small-signal reference at -30 dBm available, then the
* level rises in 1 dB steps from -16 to +10 dBm. Each step lasts 10 ns: 5 ns
* for the tank and the coupling networks to settle (over four time
* constants of the loaded tank), then a window of 12 whole cycles.
.param dwell=10n settle=5n
.csparam dwell={dwell}
.csparam settle={settle}
.func peak(dbm) {sqrt(400*1e-3*pow(10, dbm/10))}
Venv   envelope 0 pwl(0 {peak(-30)}
+ {1*dwell} {peak(-30)} {1*dwell+0.1n} {peak(-16)} {2*dwell} {peak(-16)} {2*dwell+0.1n} {peak(-15)}
+ {3*dwell} {peak(-15)} {3*dwell+0.1n} {peak(-14)} {4*dwell} {peak(-14)} {4*dwell+0.1n} {peak(-13)}
+ {5*dwell} {peak(-13)} {5*dwell+0.1n} {peak(-12)} {6*dwell} {peak(-12)} {6*dwell+0.1n} {peak(-11)}
+ {7*dwell} {peak(-11)} {7*dwell+0.1n} {peak(-10)} {8*dwell} {peak(-10)} {8*dwell+0.1n} {peak(-9)}
+ {9*dwell} {peak(-9)} {9*dwell+0.1n} {peak(-8)} {10*dwell} {peak(-8)} {10*dwell+0.1n} {peak(-7)}
+ {11*dwell} {peak(-7)} {11*dwell+0.1n} {peak(-6)} {12*dwell} {peak(-6)} {12*dwell+0.1n} {peak(-5)}
+ {13*dwell} {peak(-5)} {13*dwell+0.1n} {peak(-4)} {14*dwell} {peak(-4)} {14*dwell+0.1n} {peak(-3)}
+ {15*dwell} {peak(-3)} {15*dwell+0.1n} {peak(-2)} {16*dwell} {peak(-2)} {16*dwell+0.1n} {peak(-1)}
+ {17*dwell} {peak(-1)} {17*dwell+0.1n} {peak(0)} {18*dwell} {peak(0)} {18*dwell+0.1n} {peak(1)}
+ {19*dwell} {peak(1)} {19*dwell+0.1n} {peak(2)} {20*dwell} {peak(2)} {20*dwell+0.1n} {peak(3)}
+ {21*dwell} {peak(3)} {21*dwell+0.1n} {peak(4)} {22*dwell} {peak(4)} {22*dwell+0.1n} {peak(5)}
+ {23*dwell} {peak(5)} {23*dwell+0.1n} {peak(6)} {24*dwell} {peak(6)} {24*dwell+0.1n} {peak(7)}
+ {25*dwell} {peak(7)} {25*dwell+0.1n} {peak(8)} {26*dwell} {peak(8)} {26*dwell+0.1n} {peak(9)}
+ {27*dwell} {peak(9)} {27*dwell+0.1n} {peak(10)})
Vac    port source dc 0 ac 1
Brf    source 0  V = v(envelope)*sin(2*3.14159265358979*2.44e9*time)

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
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
echo "code = $&best_code"

* Available power of each step, the reference first
let level = vector(28)
let level[0] = -30
let k = 1
while k < 28
  let level[k] = k - 17
  let k = k + 1
end

* Gain of each step from the open source to the mixer gate, from the
* 2.44 GHz components over whole cycles, relative to the reference step.
* The first step past 1 dB of compression and the one before it are
* interpolated in dB.
*
* High gain compresses between -7.3 and -5.7 dBm at the four corners (the
* datasheet's modes table, extracted core), so its run stops after the
* 0 dBm step (18 steps, 180 ns); low gain runs to +10 dBm. A mode that
* has not compressed by its last step stops the bench with an error, so
* the shorter run cannot pass a point it did not reach. At tt this takes
* the bench from 75 to 68 s of CPU with the same figures.
let p1db = vector(2)
let steps = vector(2)
let steps[0] = 18
let steps[1] = 28
let omega = 2*pi*2.44e9
let window = 12/2.44e9
let m = 0
while m < 2
  alterparam low = $&m
  rusage time
  reset
  save v(out) v(port)
  let tstop = steps[m]*dwell
  tran 10p $&tstop 0 20p
  let out_sin = v(out)*sin(omega*time)
  let out_cos = v(out)*cos(omega*time)
  let in_sin = v(port)*sin(omega*time)
  let in_cos = v(port)*cos(omega*time)
  let last = steps[m]
  let gain = vector(28)
  let k = 0
  while k < last
    let from = k*dwell + settle
    let till = from + window
    meas tran out_s integ out_sin from=$&from to=$&till
    meas tran out_c integ out_cos from=$&from to=$&till
    meas tran in_s integ in_sin from=$&from to=$&till
    meas tran in_c integ in_cos from=$&from to=$&till
    let gain[k] = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
    let k = k + 1
  end
  let found = 0
  let k = 2
  while k < last
    if found = 0
      if gain[k] - gain[0] < -1
        let above = gain[k - 1] - gain[0] + 1
        let below = gain[k] - gain[0] + 1
        let p1db[m] = level[k - 1] + above/(above - below)
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    let top = level[last - 1]
    echo "error: no 1 dB compression up to $&top dBm"
    quit 1
  end
  let small_signal = gain[0]
  if m = 0
    echo "gain_small_db = $&small_signal"
  else
    echo "gain_small_low_db = $&small_signal"
  end
  destroy all
  let m = m + 1
end

let p1db_dbm = p1db[0]
let p1db_low_dbm = p1db[1]
let p1db_margin_db = p1db[1] - p1db[0]
echo "p1db_dbm = $&p1db_dbm"
echo "p1db_low_dbm = $&p1db_low_dbm"
echo "p1db_margin_db = $&p1db_margin_db"
rusage time
.endc
.end
