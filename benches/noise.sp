dulna noise: noise figure at 2.44 GHz, bank static, both gain modes
* ============================================================================
* noise.sp                   noise figure from .noise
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
* Noiseless source resistor: its noise is taken at 290 K in the figure below,
* whatever the corner temperature
Rs     port p1 50 noisy=0
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1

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
noise v(out) Vrf lin 1 2.44e9 2.44e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf"
echo "code = $&best_code"

* Low gain at the same code
alterparam low = 1
rusage time
reset
noise v(out) Vrf lin 1 2.44e9 2.44e9
let nf_low = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_low_db = $&nf_low"
rusage time
.endc
.end
