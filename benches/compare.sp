dulna comparator and hold node under the calibration logic
* ============================================================================
* compare.sp                 comparator decisions on levels 3 mV apart
* ============================================================================
.include $ROOT/benches/cal_digital.inc
.param force_code=-1
.csparam vdd={vdd}
.csparam vmid={vdd/2}

* ----------------------------------------------------------------------------
* Detector level of each code slot
* ----------------------------------------------------------------------------
* Steps of 3 mV above the tt level of detpath. Slot 1 repeats slot 0, then
* each step up is followed by a step 3 mV below it, the last one after a
* 21 mV step that the hold node must follow within one half cycle.
.param level=0.17 step=3m
.param rout=500
.param step0=0  step1=0  step2=1  step3=0  step4=2  step5=1
.param step6=9  step7=8

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vblk  vdd_blk 0 {vdd}
Vaux  vdd     0 {vdd}

* ----------------------------------------------------------------------------
* Clock, reset and pins
* ----------------------------------------------------------------------------
* As in detpath: the scan starts at 225 ns with track and code 0
Vclk  clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst  rst_n  0 pwl(0 0 12n 0 12.1n {vdd})
Ven   enable 0 pwl(0 0 30n 0 30.1n {vdd})
Vovr  ovr    0 0
Vovr3 ovr3   0 0
Vovr2 ovr2   0 0
Vovr1 ovr1   0 0
Vovr0 ovr0   0 0
Vgreq greq   0 0
Vpd   pd     0 0

XLOGIC clk_in enable rst_n ovr ovr3 ovr2 ovr1 ovr0 above greq pd
+      code3 code2 code1 code0 det_reset track strobe done gain_low vdd 0 dulna_cal_io

* ----------------------------------------------------------------------------
* Detector output
* ----------------------------------------------------------------------------
* The level follows the code pins. rout stands for the output follower of
* dulna_detector.
Bcode code  0 V = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
Blev  level 0 V = {level} + {step}*pwl(v(code),
+     0,{step0}, 1,{step1}, 2,{step2}, 3,{step3}, 4,{step4}, 5,{step5},
+     6,{step6}, 7,{step7}, 15,{step7})
Rout  level vdet {rout}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XTH   vdet track vbest vdd_blk 0 dulna_th
* The preamp is awake throughout. Its wake-up from the detector's asleep is
* in detpath and detloop.
XCMP  vdet vbest strobe above 0 0 vdd_blk 0 dulna_comparator

* The hold node starts above the level, as a stale level would
.ic v(vbest)=0.75

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdet) v(vbest) v(track)
tran 10p 705n 0 50p

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* A kept code is the logic's track pulse in the sixth half cycle of its slot.
* Slots 2, 4 and 6 must be kept, slots 3, 5 and 7 rejected.
meas tran scan_start when v(track)=vmid rise=1
let kept = vector(8)
foreach k 1 2 3 4 5 6 7
  let at = scan_start + $k*60n + 55n
  meas tran track_at_$k find v(track) at=$&at
  let kept[$k] = track_at_$k gt vmid
end
let above_up = kept[2]*kept[4]*kept[6]
let above_down = kept[3] + kept[5] + kept[7]

* Held level against vdet at the strobe of slot 1, which repeats slot 0
let strobe_from = scan_start + 100n - 0.5n
let strobe_to = scan_start + 100n
meas tran vdet_held avg v(vdet) from=$&strobe_from to=$&strobe_to
meas tran vbest_held avg v(vbest) from=$&strobe_from to=$&strobe_to
let held_error_mv = (vbest_held - vdet_held)*1000

echo "above_up = $&above_up"
echo "above_down = $&above_down"
echo "held_error_mv = $&held_error_mv"
rusage time
.endc
.end
