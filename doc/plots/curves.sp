dulna curves: gain at every code, S11 and noise figure at the calibrated code
* ============================================================================
* curves.sp                  datasheet curves over frequency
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
* Noiseless source resistor: its noise is taken at 290 K in the noise figure
Rs     port p1 50 noisy=0
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* Gain at every code, and the code search as the loop does it
let best_code = -1
let best_gain = -1000
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 201 2.2e9 2.7e9
  let gain = db(v(out)/v(rfin))
  meas ac gain_centre find gain at=2.44e9
  set index = "$&k"
  set name = gain_code_{$index}.dat
  wrdata $name gain
  if gain_centre > best_gain
    let best_gain = gain_centre
    let best_code = k
  end
  destroy all
  let k = k + 1
end

* S11 and noise figure at the calibrated code
alterparam code = $&best_code
reset
ac lin 201 2.2e9 2.7e9
let s11 = db(2*v(p1)/v(port) - 1)
wrdata s11.dat s11
let gain = db(v(out)/v(rfin))
meas ac gain_db find gain at=2.44e9
echo "gain_db = $&gain_db"
noise v(out) Vrf lin 51 2.2e9 2.7e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata nf.dat nf
noise v(out) Vrf lin 1 2.44e9 2.44e9
setplot noise3
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "code = $&best_code"
echo "nf_db = $&nf_db"

* Gain in low gain at the same code
alterparam low = 1
reset
ac lin 201 2.2e9 2.7e9
let gain_low = db(v(out)/v(rfin))
wrdata gain_low.dat gain_low
meas ac gain_low_db find gain_low at=2.44e9
echo "gain_low_db = $&gain_low_db"
.endc
.end
