dulna detector path under the calibration logic
* ============================================================================
* detpath.sp                 detector, track-and-hold and comparator bench
* ============================================================================
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/cal_digital.inc
.param force_code=-1
.csparam vdd={vdd}
.csparam vmid={vdd/2}

* ----------------------------------------------------------------------------
* Tank amplitude of each code slot, in volts
* ----------------------------------------------------------------------------
* Pass 1: idle start and code-0 sample (0, 1), decision and same level
* (1 to 3), hold-node coupling on a fall and a rise (4 to 7), settling
* after a step down and a step up (5 to 8). Codes 9 to 15 are not measured.
* Pass 2 changes codes 1 and 2 to levels 3 mV apart at vdet.
.param amp0=60m  amp1=60m  amp2=63m  amp3=63m
.param amp4=55m  amp5=20m  amp6=20m  amp7=55m
.param amp8=55m  amp9=40m  amp10=40m amp11=40m
.param amp12=40m amp13=40m amp14=40m amp15=40m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The three blocks have their own source, so cal_ua leaves out the input
* stage, the reference and the standard cells.
Vblk  vdd_blk 0 {vdd}
Vaux  vdd     0 {vdd}

* ----------------------------------------------------------------------------
* Bias from the input stage
* ----------------------------------------------------------------------------
XREF  iref    vdd  0                  dulna_iref_source
XIN   rfin    coil iref vbn 0 0 vdd 0 dulna_input
XL1   rfin    0                       dulna_choke
XL2   vdd     coil                    dulna_coil

* ----------------------------------------------------------------------------
* Clock, reset and pins
* ----------------------------------------------------------------------------
* 50 MHz, rising edges at 5 ns + k x 20 ns. Enable rises after the edge at
* 25 ns, so the settle phase starts at 85 ns with det_reset low and the scan
* at 225 ns with track and code 0.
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
* Tank
* ----------------------------------------------------------------------------
* The amplitude follows the code pins as the bank would. The tone is off
* while idle and after slot 8, which only saves time.
Bcode code 0 V = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
Bamp  amp  0 V = pwl(v(code),
+     0,{amp0},   1,{amp1},   2,{amp2},   3,{amp3},   4,{amp4},   5,{amp5},
+     6,{amp6},   7,{amp7},   8,{amp8},   9,{amp9},   10,{amp10}, 11,{amp11},
+     12,{amp12}, 13,{amp13}, 14,{amp14}, 15,{amp15})
Vtone tone 0 pwl(0 0 80n 0 80.1n 1 765n 1 765.1n 0)
Brf   rf   0 V = {vdd} + v(tone)*v(amp)*sin(2*3.14159265*2.44e9*time)
Rtank rf   tank 250

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XDET  tank det_reset vdet vbn asleep vdd_blk 0 dulna_detector
XTH   vdet track vbest vdd_blk 0 dulna_th
XCMP  vdet vbest strobe above asleep 0 vdd_blk 0 dulna_comparator

* The hold node starts above every corner's vdet, as a stale level would
.ic v(vbest)=0.75

.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 srcsteps=100
.control
set num_threads=1
save v(vdet) v(vbest) v(track) i(Vblk)

* ----------------------------------------------------------------------------
* Pass 1: slots 0 to 8 of the scan
* ----------------------------------------------------------------------------
* Every figure of this pass is read by the strobe of slot 8, 745 ns, or over
* slots 1 to 8, which end at 765 ns: the run stops at 770 ns. The rest of
* the scan and done (near 1190 ns) were printed only; stopping here takes
* the whole run from 212 to 155 s of CPU at tt. What the logic does to the
* scan's end is the logic bench's and the cal bench's.
tran 5p 770n 0 20p

* Slot k starts when track rises with code 0, plus k x 60 ns
meas tran scan_start when v(track)=vmid rise=1
let slot = 60n

* Levels over five RF periods before each strobe. Each slot has measures
* of its own names, since a failed measure keeps an earlier value.
let vdet_strobe = vector(9)
let vbest_strobe = vector(9)
foreach k 0 1 2 3 4 5 6 7 8
  let window_end = scan_start + $k*slot + 40n
  let window_start = window_end - 5/2.44e9
  meas tran vdet_at_$k avg v(vdet) from=$&window_start to=$&window_end
  meas tran vbest_at_$k avg v(vbest) from=$&window_start to=$&window_end
  let vdet_strobe[$k] = vdet_at_$k
  let vbest_strobe[$k] = vbest_at_$k
end

* Block current over slots 1 to 8
let cal_from = scan_start + slot
let cal_to = scan_start + 9*slot
meas tran current_cal avg i(Vblk) from=$&cal_from to=$&cal_to

let code0_sample_mv = (vbest_strobe[1] - vdet_strobe[1])*1000
let decision_mv = (vdet_strobe[2] - vdet_strobe[1])*1000
let vdet_minus_vbest_mv = (vdet_strobe[3] - vbest_strobe[3])*1000
let coupling_fall = (vbest_strobe[5] - vbest_strobe[4])/(vdet_strobe[5] - vdet_strobe[4])
let coupling_rise = (vbest_strobe[7] - vbest_strobe[6])/(vdet_strobe[7] - vdet_strobe[6])
let settle_down_mv = (vdet_strobe[5] - vdet_strobe[6])*1000
let settle_mv = (vdet_strobe[7] - vdet_strobe[8])*1000
let cal_ua = -current_cal*1e6
echo "code0_sample_mv = $&code0_sample_mv"
echo "decision_mv = $&decision_mv"
echo "vdet_minus_vbest_mv = $&vdet_minus_vbest_mv"
echo "coupling_fall = $&coupling_fall"
echo "coupling_rise = $&coupling_rise"
echo "settle_down_mv = $&settle_down_mv"
echo "settle_mv = $&settle_mv"
echo "cal_ua = $&cal_ua"

* Level step of pass 2, kept before linearize leaves this plot
let amp_step = 0.06*(1 + 0.05*3/decision_mv)
set amp_step = "$&amp_step"

* Ripple over 19 ns before the strobe of slot 3, 60 ns into its level: the
* largest peak-to-peak swing within one RF period, so that the settling
* tail, which detector_settling holds, does not count as ripple
let ripple_from = floor((scan_start + 3*slot + 20n)/5p)
let ripple_blocks = floor(19n/(82*5p))
set ripple_from = "$&ripple_from"
set ripple_blocks = "$&ripple_blocks"
linearize v(vdet)
let ripple_from = $ripple_from
let vdet_ripple = 0
let k = 0
while k < $ripple_blocks
  let from = ripple_from + 82*k
  let swing = vecmax(v(vdet)[from, from + 81]) - vecmin(v(vdet)[from, from + 81])
  if swing > vdet_ripple
    let vdet_ripple = swing
  end
  let k = k + 1
end
let ripple_mv = vdet_ripple*1000
echo "ripple_mv = $&ripple_mv"

* ----------------------------------------------------------------------------
* Pass 2: levels 3 mV apart, up then down
* ----------------------------------------------------------------------------
* Code 1 is raised from 60 mV so that vdet steps by 3 mV, scaled from the
* 5% of pass 1 (vdet is close to linear over 5%). Code 2 returns to 60 mV.
* The logic's own track pulse at the end of each slot is the decision.
* reset drops the save list, so it is given again.
alterparam amp1 = $amp_step
alterparam amp2 = 0.06
rusage time
reset
save v(vdet) v(vbest) v(track)
tran 5p 410n 0 20p
meas tran scan_start when v(track)=vmid rise=1

* Comparator input at the strobes of slots 1 and 2, and the logic's track
* pulse that follows each
let up_to = scan_start + 100n
let up_from = up_to - 5/2.44e9
let down_to = up_to + 60n
let down_from = up_from + 60n
let up_at = scan_start + 115n
let down_at = scan_start + 175n
meas tran vdet_up avg v(vdet) from=$&up_from to=$&up_to
meas tran vbest_up avg v(vbest) from=$&up_from to=$&up_to
meas tran vdet_down avg v(vdet) from=$&down_from to=$&down_to
meas tran vbest_down avg v(vbest) from=$&down_from to=$&down_to
meas tran track_up find v(track) at=$&up_at
meas tran track_down find v(track) at=$&down_at
let step_up_mv = (vdet_up - vbest_up)*1000
let step_down_mv = (vdet_down - vbest_down)*1000
let above_up = track_up gt vmid
let above_down = track_down gt vmid
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "above_up = $&above_up"
echo "above_down = $&above_down"
rusage time
.endc
.end
