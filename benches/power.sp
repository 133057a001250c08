dulna power: supply power with the calibration idle
* ============================================================================
* power.sp                   supply power, calibration idle
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/cal_digital.inc
.param force_code=-1
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port 0  0
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XMIX   out vmix 0                                 dulna_mixer_load

* ----------------------------------------------------------------------------
* Clock, reset and pins
* ----------------------------------------------------------------------------
* 50 MHz, rising edges at 5 ns + k x 20 ns. Reset is released and enable
* stays low, so the logic idles with code 7 and the detector held in reset.
* gain_low_req rises at 200 ns, and gain_low follows two clock edges later.
Vclk   clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst   rst_n  0 pwl(0 0 12n 0 12.1n {vdd})
Ven    enable 0 0
Vovr   ovr    0 0
Vovr3  ovr3   0 0
Vovr2  ovr2   0 0
Vovr1  ovr1   0 0
Vovr0  ovr0   0 0
Vgreq  greq   0 pwl(0 0 200n 0 200.1n {vdd})
Vpd    pd     0 0

XLOGIC clk_in enable rst_n ovr ovr3 ovr2 ovr1 ovr0 above greq pd
+      code3 code2 code1 code0 det_reset track strobe done gain_low vdd 0  dulna_cal_io
XDUT   rfin out iref code3 code2 code1 code0 det_reset track strobe above gain_low pd vdd 0
+      dulna_analog

.control
set num_threads=1
save i(vdd)
tran 10p 400n 0 100p
meas tran supply_current avg i(vdd) from=100n to=200n
meas tran supply_current_low avg i(vdd) from=300n to=400n
let power_mw = -supply_current*vdd*1000
let power_low_mw = -supply_current_low*vdd*1000
echo "power_mw = $&power_mw"
echo "power_low_mw = $&power_low_mw"
rusage time
.endc
.end
