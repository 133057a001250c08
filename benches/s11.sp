dulna s11: input match over the band at the calibrated code, both gain modes
* ============================================================================
* s11.sp                     input reflection over the band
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

* Code search as the loop does it: most gain at 2.44 GHz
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
ac lin 85 2.400e9 2.4835e9
let s11 = db(2*v(p1)/v(port) - 1)
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"
echo "code = $&best_code"

* Low gain at the same code
alterparam low = 1
rusage time
reset
ac lin 85 2.400e9 2.4835e9
let s11 = db(2*v(p1)/v(port) - 1)
let s11_low_db = vecmax(s11)
echo "s11_low_db = $&s11_low_db"
rusage time
.endc
.end
