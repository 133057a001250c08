dulna pdown: power-down current and the front end's current after done
* ============================================================================
* pdown.sp                   supply current in power-down and after done
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/cal_digital.inc
.param force_code=-1
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies, port and loads
* ----------------------------------------------------------------------------
* dulna_analog alone is on vblk. The reference source is the chip's and is
* switched off with the LNA, so it sits with the logic on vdd and is
* counted apart.
Vblk   vblk 0  {vdd}
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Rs     port p1 50
Vrf    port 0  0
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XMIX   out vmix 0                                 dulna_mixer_load

* ----------------------------------------------------------------------------
* Clock, reset and pins
* ----------------------------------------------------------------------------
* The calibration starts at 30 ns and, without a tone, ends near 1.19 us.
* The front end's current is taken before pd rises at 1.4 us. override_en
* rises at 1.8 us with pd still high, and at 2.0 us override_en falls and
* reset is asserted, so done is low for the last window. Each current is
* the mean over the 100 ns before the next change.
*
* The power-down stretches are 400, 200 and 200 ns, not 600, 300 and 300:
* the leakage still falls slowly there, so a shorter stretch reads it
* earlier in that fall, a little higher, against a 5 uA limit (at tt 0.076
* against 0.058 uA after the calibration). The cut takes the run from 80 to
* 73 s of CPU at tt.
.param pd_at=1.4u override_at=1.8u reset_at=2.0u stop=2.2u
.csparam pd_at={pd_at}
.csparam override_at={override_at}
.csparam reset_at={reset_at}
.csparam stop={stop}
Vclk   clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst   rst_n  0 pwl(0 0 12n 0 12.1n {vdd} {reset_at} {vdd} {reset_at+100p} 0)
Ven    enable 0 pwl(0 0 30n 0 30.1n {vdd})
Vpd    pd_src 0 pwl(0 0 {pd_at} 0 {pd_at+100p} {vdd})
Vovr   ovr    0 pwl(0 0 {override_at} 0 {override_at+100p} {vdd} {reset_at} {vdd} {reset_at+100p} 0)
Vovr3  ovr3   0 0
Vovr2  ovr2   0 {vdd}
Vovr1  ovr1   0 0
Vovr0  ovr0   0 {vdd}
Vgreq  greq   0 0
XBP    pd     pd_src vdd 0 sg13g2_buf_1

XLOGIC clk_in enable rst_n ovr ovr3 ovr2 ovr1 ovr0 above greq pd
+      code3 code2 code1 code0 det_reset track strobe done gain_low vdd 0  dulna_cal_io
XDUT   rfin out iref code3 code2 code1 code0 det_reset track strobe above gain_low pd vblk 0 dulna_analog

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vblk) v(rfin) v(done)
tran 100p $&stop 0 1n

* done must have risen before the window after it
let half = vdd/2
meas tran done_at when v(done)=half rise=1
let done_ns = done_at/1n
echo "done_ns = $&done_ns"

* Power-down current after the calibration, under override and with done
* low after reset, each drawn by dulna_analog from vblk
let from = override_at - 100n
meas tran i_after avg i(vblk) from=$&from to=$&override_at
let from = reset_at - 100n
meas tran i_override avg i(vblk) from=$&from to=$&reset_at
let from = stop - 100n
meas tran i_reset avg i(vblk) from=$&from to=$&stop
let pd_reset_ua = -i_reset*1e6
let pd_after_cal_ua = -i_after*1e6
let pd_override_ua = -i_override*1e6

* Front end after done: what vblk gives beyond M1's current, which the
* choke's 15.33 ohm carries to ground
let from = pd_at - 100n
meas tran i_awake avg i(vblk) from=$&from to=$&pd_at
meas tran v_choke avg v(rfin) from=$&from to=$&pd_at
let fe_current_ua = (-i_awake - v_choke/15.33)*1e6
let lna_current_ma = v_choke/15.33*1000

echo "pd_reset_ua = $&pd_reset_ua"
echo "pd_after_cal_ua = $&pd_after_cal_ua"
echo "pd_override_ua = $&pd_override_ua"
echo "fe_current_ua = $&fe_current_ua"
echo "lna_current_ma = $&lna_current_ma"
rusage time
.endc
.end
