dulna detector path, envelope to decision
* ============================================================================
* detpath.sp                 detector, track-and-hold and comparator bench
* ============================================================================
.param alo=60m ahi=63m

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
XPM0  pbias pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPM1  vbn   pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM3   vbn   vbn   src3 0 sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR3   src3  0     0 rppd w=2u l=3.3u
XCG1  vbn   0     cap_cmim w=58u l=58u

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* Amplitude per code slot; each change lands 0.4 ns after the slot edge
Vam   amp 0 pwl
+ 0n 60m 100.4n 60m 100.5n 60m 160.4n 60m 160.5n 60m 220.4n 60m 220.5n 60m
+ 280.4n 60m 280.5n {alo} 340.4n {alo} 340.5n {ahi} 400.4n {ahi} 400.5n {alo}
+ 460.4n {alo} 460.5n 40m 520.4n 40m 520.5n 63m
Brf   rf  0 V = {vdd} + v(amp)*sin(2*3.14159265*2.44e9*time)
Rtank rf  tank 250

* ----------------------------------------------------------------------------
* Phase signals
* ----------------------------------------------------------------------------
* Slots of 60 ns from 100 ns: reset, settle 30 ns, strobe, track if kept.
* Slots 0, 1, 3 and 4 are kept. Slot 7 stays in settle for 160 ns.
Vrst  reset_src 0 pwl
+ 0n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 220n 0
+ 220.1n {vdd} 230n {vdd} 230.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0
+ 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 400n 0 400.1n {vdd} 410n {vdd}
+ 410.1n 0 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 520n 0 520.1n {vdd}
+ 530n {vdd} 530.1n 0 690n 0 690.1n {vdd}
Vstb  strobe_src 0 pwl
+ 0n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 210n {vdd}
+ 210.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 320n 0 320.1n {vdd}
+ 330n {vdd} 330.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 440n 0
+ 440.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0
+ 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0
Vtrk  track_src 0 pwl
+ 0n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 210n 0 210.1n {vdd} 220n {vdd}
+ 220.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 390n 0 390.1n {vdd}
+ 400n {vdd} 400.1n 0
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
XLOAD above_in above vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdet) v(vbest) v(above) v(vdd) i(Vblk)
tran 5p 900n

* ----------------------------------------------------------------------------
* Pass 1: 63 mV against 60 mV
* ----------------------------------------------------------------------------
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
meas tran vdet7 avg v(vdet) from=559.59n to=560n
meas tran vbest7 avg v(vbest) from=559.59n to=560n
meas tran vdet_final avg v(vdet) from=670n to=690n
meas tran vdet_ripple pp v(vdet) from=670n to=690n
meas tran i_cal avg i(Vblk) from=280n to=460n
meas tran i_idle avg i(Vblk) from=850n to=900n
let vdet_minus_vbest_mv = (vdet2 - vbest2)*1000
let first_vdet_minus_vbest_mv = (vdet1 - vbest1)*1000
let decision_mv = (vdet4 - vdet3)*1000
let settle_mv = (vdet7 - vdet_final)*1000
let ripple_mv = vdet_ripple*1000
let cal_ua = -i_cal*1e6
let idle_ua = -i_idle*1e6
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
* The step is scaled from pass 1, since vdet is close to linear over 5%
let ahi3 = 0.06*(1 + 0.05*3/decision_mv)
alterparam ahi = $&ahi3
reset
tran 5p 460n
meas tran vdet3b avg v(vdet) from=319.59n to=320n
meas tran vdet4b avg v(vdet) from=379.59n to=380n
meas tran above4 find v(above) at=389.9n
meas tran above5 find v(above) at=449.9n
meas tran supply find v(vdd) at=449.9n
let step_mv = (vdet4b - vdet3b)*1000
let above_up = above4 > 0.5*supply
let above_down = above5 > 0.5*supply
echo "step_mv = $&step_mv"
echo "above_up = $&above_up"
echo "above_down = $&above_down"
rusage time totaltime
shell awk '{printf "cpu_s = %.1f\n", ($14 + $15)/100}' /proc/$PPID/stat
.endc
.end
