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
* pd is high from 20 to 400 ns after reset, with done low. enable rises at
* 450 ns and waits out the logic's wake count, so the calibration ends near
* 3.05 us without a tone. pd rises again at 3.3 us, and override_en at
* 3.7 us with pd still high. Each current is the mean over the 100 ns
* before the next change.
.param pd_first=20n pd_wake=400n enable_at=450n pd_again=3.3u override_at=3.7u stop=4u
.csparam pd_wake={pd_wake}
.csparam pd_again={pd_again}
.csparam override_at={override_at}
.csparam stop={stop}
Vclk   clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst   rst_n  0 pwl(0 0 12n 0 12.1n {vdd})
Ven    enable 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
Vpd    pd_src 0 pwl(0 0 {pd_first} 0 {pd_first+100p} {vdd} {pd_wake} {vdd} {pd_wake+100p} 0
+                   {pd_again} 0 {pd_again+100p} {vdd})
Vovr   ovr    0 pwl(0 0 {override_at} 0 {override_at+100p} {vdd})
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

* Power-down current with done low, after the calibration and under
* override, each drawn by dulna_analog from vblk
let from = pd_wake - 100n
meas tran i_reset avg i(vblk) from=$&from to=$&pd_wake
let from = override_at - 100n
meas tran i_after avg i(vblk) from=$&from to=$&override_at
let from = stop - 100n
meas tran i_override avg i(vblk) from=$&from to=$&stop
let pd_reset_ua = -i_reset*1e6
let pd_after_cal_ua = -i_after*1e6
let pd_override_ua = -i_override*1e6

* Front end after done: what vblk gives beyond M1's current, which the
* choke's 15.33 ohm carries to ground
let from = pd_again - 100n
meas tran i_awake avg i(vblk) from=$&from to=$&pd_again
meas tran v_choke avg v(rfin) from=$&from to=$&pd_again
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
