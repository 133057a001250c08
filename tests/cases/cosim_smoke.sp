dulna calibration logic through d_cosim, smoke test
* ============================================================================
* cosim_smoke.sp        calibration logic and its interface, one scan
* ============================================================================

* ----------------------------------------------------------------------------
* Models and cells, typical corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/cal_digital.inc

.param vdd=1.2 force_code=-1
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* 50 MHz with rising edges at 5 ns + k x 20 ns
vclock clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* Enable rises just after the rising edge at 25 ns
vreset  rst_n  0 pwl(0 0 12n 0 12.1n {vdd})
venable enable 0 pwl(0 0 30n 0 30.1n {vdd})

voverride       override_en    0 0
voverride_code3 override_code3 0 0
voverride_code2 override_code2 0 0
voverride_code1 override_code1 0 0
voverride_code0 override_code0 0 0
vgain_low_req   gain_low_req   0 0
vpd             pd             0 0

* Comparator stand-in. With detector levels that rise at codes 5 and 9
* above every code before them, the comparator is high only at the
* decisions of codes 5 and 9. The settle phase takes seven cycles from
* 85 ns, so the decisions fall at 275 ns + k x 60 ns. The pulse at 420 ns
* falls between two decisions and must be ignored. Code 0 is kept with the
* comparator low.
vabove above_in 0 pwl(
+   0    0  420n 0  420.1n {vdd}  440n {vdd}  440.1n 0
+ 567n   0  567.1n {vdd}  583n {vdd}  583.1n 0
+ 807n   0  807.1n {vdd}  823n {vdd}  823.1n 0)

* ----------------------------------------------------------------------------
* Logic and its loads
* ----------------------------------------------------------------------------

xlogic clk_in enable rst_n override_en
+ override_code3 override_code2 override_code1 override_code0 above_in
+ gain_low_req pd
+ code3 code2 code1 code0 det_reset track strobe done gain_low vdd 0 dulna_cal_io

cload_code3     code3     0 20f
cload_code2     code2     0 20f
cload_code1     code1     0 20f
cload_code0     code0     0 20f
cload_det_reset det_reset 0 10f
cload_track     track     0 20f
cload_strobe    strobe    0 50f
cload_done      done      0 5f
cload_gain_low  gain_low  0 5f

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save enable done track strobe det_reset code3 code2 code1 code0
tran 100p 1.25u 0 1n

let half = vdd / 2
let low  = 0.1 * vdd
let high = 0.9 * vdd

* Code applied by reset and after the scan
meas tran reset_bit3 find v(code3) at=20n
meas tran reset_bit2 find v(code2) at=20n
meas tran reset_bit1 find v(code1) at=20n
meas tran reset_bit0 find v(code0) at=20n
let reset_code = 8 * (reset_bit3 gt half) + 4 * (reset_bit2 gt half) + 2 * (reset_bit1 gt half) + (reset_bit0 gt half)

meas tran enable_time when v(enable)=half rise=1
meas tran done_time   when v(done)=half rise=1
let cal_time_ns = (done_time - enable_time) / 1n
let final_at = done_time + 40n
meas tran final_bit3 find v(code3) at=$&final_at
meas tran final_bit2 find v(code2) at=$&final_at
meas tran final_bit1 find v(code1) at=$&final_at
meas tran final_bit0 find v(code0) at=$&final_at
let final_code = 8 * (final_bit3 gt half) + 4 * (final_bit2 gt half) + 2 * (final_bit1 gt half) + (final_bit0 gt half)

* Strobe and track pulses, counted on the sampled waveform
let strobe_level = v(strobe) gt half
let track_level  = v(track) gt half
let points = length(strobe_level)
let strobe_rises = (mean(strobe_level[1,points-1] gt strobe_level[0,points-2]) * (points - 1))
let track_rises  = (mean(track_level[1,points-1] gt track_level[0,points-2]) * (points - 1))

* Break-before-make at the three ends of track (after codes 0, 5 and 9).
* Each window opens 5 ns before track falls, so a code or det_reset edge
* that leads track shows as a negative margin.
meas tran track_end1 when v(track)=half fall=1
meas tran track_end2 when v(track)=half fall=2
meas tran track_end3 when v(track)=half fall=3
meas tran track_off1 when v(track)=low fall=1
meas tran track_off2 when v(track)=low fall=2
meas tran track_off3 when v(track)=low fall=3
let window1 = track_end1 - 5n
let window2 = track_end2 - 5n
let window3 = track_end3 - 5n

* Code 0 to 1
meas tran reset_mid1 when v(det_reset)=half rise=1 td=$&window1
meas tran bit0_mid1  when v(code0)=half     rise=1 td=$&window1
meas tran reset_lift1 when v(det_reset)=low rise=1 td=$&window1
meas tran bit0_lift1  when v(code0)=low     rise=1 td=$&window1

* Code 5 to 6
meas tran reset_mid2 when v(det_reset)=half rise=1 td=$&window2
meas tran bit0_mid2  when v(code0)=half     fall=1 td=$&window2
meas tran bit1_mid2  when v(code1)=half     rise=1 td=$&window2
meas tran reset_lift2 when v(det_reset)=low rise=1 td=$&window2
meas tran bit0_lift2  when v(code0)=high    fall=1 td=$&window2
meas tran bit1_lift2  when v(code1)=low     rise=1 td=$&window2

* Code 9 to 10
meas tran reset_mid3 when v(det_reset)=half rise=1 td=$&window3
meas tran bit0_mid3  when v(code0)=half     fall=1 td=$&window3
meas tran bit1_mid3  when v(code1)=half     rise=1 td=$&window3
meas tran reset_lift3 when v(det_reset)=low rise=1 td=$&window3
meas tran bit0_lift3  when v(code0)=high    fall=1 td=$&window3
meas tran bit1_lift3  when v(code1)=low     rise=1 td=$&window3

let mid1 = min(reset_mid1, bit0_mid1) - track_end1
let mid2 = min(min(reset_mid2, bit0_mid2), bit1_mid2) - track_end2
let mid3 = min(min(reset_mid3, bit0_mid3), bit1_mid3) - track_end3
let bbm_margin_ps = min(min(mid1, mid2), mid3) / 1p

let clear1 = min(reset_lift1, bit0_lift1) - track_off1
let clear2 = min(min(reset_lift2, bit0_lift2), bit1_lift2) - track_off2
let clear3 = min(min(reset_lift3, bit0_lift3), bit1_lift3) - track_off3
let bbm_clear_ps = min(min(clear1, clear2), clear3) / 1p

echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "cal_time_ns = $&cal_time_ns"
echo "strobe_pulses = $&strobe_rises"
echo "track_pulses = $&track_rises"
echo "bbm_margin_ps = $&bbm_margin_ps"
echo "bbm_clear_ps = $&bbm_clear_ps"
rusage time
.endc

.end
