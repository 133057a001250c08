dulna detector bias loop: step response and start-up from sleep
* ============================================================================
* detloop.sp                 detector bias loop and wake-up bench
* ============================================================================
.include $ROOT/benches/fixture.inc
.csparam vdd={vdd}
.csparam vmid={vdd/2}

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The detector wakes at 20 ns. The tail bias steps up by 2 mV at 250 ns and
* back at 450 ns, both long after the wake-up has settled.
.param wake=20n up_at=250n down_at=450n
.param amp=60m
.csparam step_up={up_at}
.csparam step_down={down_at}

* ----------------------------------------------------------------------------
* Supplies and bias from the input stage
* ----------------------------------------------------------------------------
Vblk  vdd_blk 0 {vdd}
Vaux  vdd     0 {vdd}
XREF  iref    vdd  0                  dulna_iref_source
XIN   rfin    coil iref vbn 0 0 vdd 0 dulna_input
XL1   rfin    0                       dulna_choke
XL2   vdd     coil                    dulna_coil
Vstep vbn_det vbn pwl(0 0 {up_at} 0 {up_at+100p} 2m {down_at} 2m {down_at+100p} 0)

* ----------------------------------------------------------------------------
* Tank and control pins
* ----------------------------------------------------------------------------
* The tone is on from the start, as for code 0 after idle. det_reset is high
* at the operating point, so the sleep timer has switched every bias off.
Brf   rf    0 V = {vdd} + {amp}*sin(2*3.14159265*2.44e9*time)
Rtank rf    tank 250
Vrst  reset_src  0 pwl(0 {vdd} {wake} {vdd} {wake+100p} 0)
Vtrk  track_src  0 {vdd}
XBR   det_reset  reset_src  vdd 0 sg13g2_buf_1
XBT   track      track_src  vdd 0 sg13g2_buf_1
XBS   strobe     0          vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Detector with the load it has during code 0
* ----------------------------------------------------------------------------
* Track is held high, so the hold capacitor loads vdet while the detector
* wakes. In a calibration track is low through the settle phase, where the
* detector wakes, so this is the slower case.
XDET  tank det_reset vdet vbn_det asleep vdd_blk 0 dulna_detector
XTH   vdet track vbest vdd_blk 0 dulna_th
XCMP  vdet vbest strobe above asleep 0 vdd_blk 0 dulna_comparator
XLOAD above_load above vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 srcsteps=100
.control
set num_threads=1
save v(vdet) v(xdet.bias) v(det_reset)

* The step is 1/82 of the 2.44 GHz period, so that after linearize a block
* of 82 points is exactly one period. Its mean then holds no ripple.
let period = 1/2.44e9
let tstep = period/82
tran $&tstep 650n 0 20p
meas tran release when v(det_reset)=vmid fall=1
let first = floor(release/tstep) + 1
set first = "$&first"
linearize v(vdet) v(xdet.bias)
let vdet = v(vdet)
let bias = v(xdet.bias)

* ----------------------------------------------------------------------------
* Start-up from sleep
* ----------------------------------------------------------------------------
* The final level is the mean over 49 periods before the bias step. The
* start-up time ends with the last period more than 0.1 mV from it.
let first = $first
let finish = floor(step_up/tstep)
let vdet_final = mean(vdet[finish - 49*82, finish - 1])
let last = 0
let k = 0
while first + (k + 1)*82 <= finish
  let from = first + k*82
  let level = mean(vdet[from, from + 81])
  if abs(level - vdet_final) > 100u
    let last = k + 1
  end
  let k = k + 1
end
let startup_ns = last*period/1n
let vdet_final_mv = vdet_final*1000

* ----------------------------------------------------------------------------
* Bias step, both directions
* ----------------------------------------------------------------------------
* Overshoot of the loop node past its new level, as a share of the change
let overshoot = vector(2)
let change = vector(2)
let n = 0
while n < 2
  if n = 0
    let edge = floor(step_up/tstep)
  else
    let edge = floor(step_down/tstep)
  end
  let blocks = floor(190n/period)
  let before = mean(bias[edge - 49*82, edge - 1])
  let after = mean(bias[edge + (blocks - 49)*82, edge + blocks*82 - 1])
  let change[n] = after - before
  let worst = 0
  let k = 0
  while k < blocks
    let from = edge + k*82
    let beyond = (mean(bias[from, from + 81]) - after)/(after - before)
    if beyond > worst
      let worst = beyond
    end
    let k = k + 1
  end
  let overshoot[n] = worst*100
  let n = n + 1
end
let overshoot_up = overshoot[0]
let overshoot_down = overshoot[1]
let step_up_mv = change[0]*1000
let step_down_mv = change[1]*1000

echo "startup_ns = $&startup_ns"
echo "vdet_final_mv = $&vdet_final_mv"
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "bias_step_up_mv = $&step_up_mv"
echo "bias_step_down_mv = $&step_down_mv"
rusage time
.endc
.end
