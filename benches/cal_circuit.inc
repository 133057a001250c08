* ============================================================================
* cal_circuit.inc            whole circuit, tone and logic for start-up runs
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/cal_digital.inc
.param force_code=-1

* gain_low_req, 1 for a calibration started with low gain requested. The
* request is withdrawn at 1.1 us, inside the scan, so that the gain after
* done is taken in high gain as in a plain run.
.param gain_req=0
.csparam vdd={vdd}

* -25 dBm available from 50 ohm is 35.57 mV peak at the open source
.param tone=35.57m

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port 0  dc 0 ac 1 sin(0 {tone} 2.44e9)
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XMIX   out vmix 0                                 dulna_mixer_load

* ----------------------------------------------------------------------------
* Clock, reset and pins
* ----------------------------------------------------------------------------
* 50 MHz, rising edges at 5 ns + k x 20 ns. Enable rises just after the
* edge at 25 ns, so done is due 58 cycles later, near 1185 ns.
Vclk   clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst   rst_n  0 pwl(0 0 12n 0 12.1n {vdd})
Ven    enable 0 pwl(0 0 30n 0 30.1n {vdd})
Vovr   ovr    0 0
Vovr3  ovr3   0 0
Vovr2  ovr2   0 0
Vovr1  ovr1   0 0
Vovr0  ovr0   0 0
Vgreq  greq   0 pwl(0 {gain_req*vdd} 1.1u {gain_req*vdd} 1.1001u 0)
Vpd    pd     0 0

XLOGIC clk_in enable rst_n ovr ovr3 ovr2 ovr1 ovr0 above greq pd
+      code3 code2 code1 code0 det_reset track strobe done gain_low vdd 0  dulna_cal_io
XDUT   rfin out iref code3 code2 code1 code0 det_reset track strobe above gain_low pd vdd 0
+      dulna_analog

