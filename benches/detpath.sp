dulna detector path, envelope to decision
* ============================================================================
* detpath.sp                 detector, track-and-hold and comparator bench
* ============================================================================
.param amp_high=63m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The three blocks have their own source, so idle_ua and cal_ua leave out
* the bias replica and the standard cells.
Vblk  vdd_blk 0 {vdd}
Vaux  vdd     0 {vdd}

* ----------------------------------------------------------------------------
* vbn replica
* ----------------------------------------------------------------------------
Iref  pbias 0 50u
XPM0  pbias pbias vdd  vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPM1  vbn   pbias vdd  vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* Copy of dulna_input's M3 with its 506 ohm source resistor
XM3   vbn   vbn   src3 0   sg13_lv_nmos w=6u  l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR3   src3  0     0    rppd w=2u l=3.64u
XCG1  vbn   0     cap_cmim w=58u l=58u

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* Amplitude per code slot. Each change lands 0.4 ns after the slot edge,
* after track has fallen. The tone is off while idle, which only saves time.
Vamp  amp 0 pwl
+ 0n 0 95n 0 96n 60m 160.4n 60m 160.5n 60m 220.4n 60m 220.5n 60m 280.4n 60m
+ 280.5n {amp_high} 340.4n {amp_high} 340.5n 60m 400.4n 60m 400.5n 40m
+ 460.4n 40m 460.5n 63m 635n 63m 636n 0
Brf   rf  0 V = {vdd} + v(amp)*sin(2*3.14159265*2.44e9*time)
Rtank rf  tank 250

* ----------------------------------------------------------------------------
* Phase signals
* ----------------------------------------------------------------------------
* Slots of 60 ns from 100 ns: reset, settle for 30 ns, strobe, track if kept.
* Slots 0, 1 and 3 are kept. Slot 6 stays in settle for 160 ns, then idle.
Vrst  reset_src 0 pwl
+ 0n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 220n 0
+ 220.1n {vdd} 230n {vdd} 230.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0
+ 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 400n 0 400.1n {vdd} 410n {vdd}
+ 410.1n 0 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 630n 0 630.1n {vdd}
Vstb  strobe_src 0 pwl
+ 0n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 210n {vdd}
+ 210.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 320n 0 320.1n {vdd}
+ 330n {vdd} 330.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 440n 0
+ 440.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0
Vtrk  track_src 0 pwl
+ 0n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 210n 0 210.1n {vdd} 220n {vdd}
+ 220.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0
XDLY  reset_dly  reset_src  vdd 0 sg13g2_dlygate4sd3_1
XBR   det_reset  reset_dly  vdd 0 sg13g2_buf_1
XBS   strobe     strobe_src vdd 0 sg13g2_buf_1
XBT   track      track_src  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XDET  tank det_reset vdet vbn vdd_blk 0 dulna_detector
XTH   vdet track vbest vdd_blk 0 dulna_th
XCMP  vdet vbest strobe above vdd_blk 0 dulna_comparator
XLOAD above_load above vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 srcsteps=100
.control
set num_threads=1
save v(vdet) v(vbest) v(above) v(vdd) i(Vblk)

* ----------------------------------------------------------------------------
* Pass 1: 63 mV against 60 mV
* ----------------------------------------------------------------------------
tran 5p 760n 0 20p
meas tran vdet0 avg v(vdet) from=139.59n to=140n
meas tran vbest0 avg v(vbest) from=139.59n to=140n
meas tran vdet1 avg v(vdet) from=199.59n to=200n
meas tran vbest1 avg v(vbest) from=199.59n to=200n
meas tran vdet2 avg v(vdet) from=259.59n to=260n
meas tran vbest2 avg v(vbest) from=259.59n to=260n
meas tran vdet3 avg v(vdet) from=319.59n to=320n
meas tran vbest3 avg v(vbest) from=319.59n to=320n
meas tran vdet4 avg v(vdet) from=379.59n to=380n
meas tran vbest4 avg v(vbest) from=379.59n to=380n
meas tran vdet5 avg v(vdet) from=439.59n to=440n
meas tran vbest5 avg v(vbest) from=439.59n to=440n
meas tran vdet6 avg v(vdet) from=499.59n to=500n
meas tran vbest6 avg v(vbest) from=499.59n to=500n
meas tran vdet_final avg v(vdet) from=610n to=630n
meas tran vdet_ripple pp v(vdet) from=610n to=630n
meas tran current_cal avg i(Vblk) from=220n to=400n
meas tran current_idle avg i(Vblk) from=700n to=760n
let vdet_minus_vbest_mv = (vdet2 - vbest2)*1000
let first_vdet_minus_vbest_mv = (vdet1 - vbest1)*1000
let decision_mv = (vdet3 - vdet2)*1000
let settle_mv = (vdet6 - vdet_final)*1000
let ripple_mv = vdet_ripple*1000
let cal_ua = -current_cal*1e6
let idle_ua = -current_idle*1e6
echo "vdet_minus_vbest_mv = $&vdet_minus_vbest_mv"
echo "first_vdet_minus_vbest_mv = $&first_vdet_minus_vbest_mv"
echo "decision_mv = $&decision_mv"
echo "settle_mv = $&settle_mv"
echo "ripple_mv = $&ripple_mv"
echo "cal_ua = $&cal_ua"
echo "idle_ua = $&idle_ua"

* ----------------------------------------------------------------------------
* Pass 2: amplitudes 3 mV apart at vdet
* ----------------------------------------------------------------------------
* The high amplitude is scaled from pass 1; vdet is close to linear over 5%
let amp_step = 0.06*(1 + 0.05*3/decision_mv)
alterparam amp_high = $&amp_step
reset
tran 5p 390n 0 20p
meas tran vdet_low avg v(vdet) from=259.59n to=260n
meas tran vdet_high avg v(vdet) from=319.59n to=320n
meas tran above_slot3 find v(above) at=329.9n
meas tran above_slot4 find v(above) at=389.9n
meas tran supply find v(vdd) at=389.9n
let step_mv = (vdet_high - vdet_low)*1000
let above_up = above_slot3 gt 0.5*supply
let above_down = above_slot4 gt 0.5*supply
echo "step_mv = $&step_mv"
echo "above_up = $&above_up"
echo "above_down = $&above_down"
rusage time totaltime
.endc
.end
