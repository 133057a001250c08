dulna cal: whole circuit calibrating on a -25 dBm tone, logic in d_cosim
* ============================================================================
* cal.sp                     start-up calibration, then gain and centre
* ============================================================================
.include $ROOT/benches/cal_circuit.inc

.control
set num_threads=1
save v(out) v(rfin) v(done) v(enable) v(code3) v(code2) v(code1) v(code0)
* Trapezoidal integration: gear at a 20 ps step damps the 2.44 GHz tank and
* reads the gain about 1 dB low. The trapezoidal rule lowers the tank's
* resonance by about (2 pi f h)^2/12, which is 0.8% at a 20 ps step and
* moved the calibration a code high. At 14 ps it is 0.4%.
tran 10p 1235n 0 14p

* Calibration time and final code
let half = vdd/2
meas tran enable_at when v(enable)=half rise=1
meas tran done_at when v(done)=half rise=1
let cal_time_ns = (done_at - enable_at)/1n
let settled = done_at + 15n
meas tran bit3 find v(code3) at=$&settled
meas tran bit2 find v(code2) at=$&settled
meas tran bit1 find v(code1) at=$&settled
meas tran bit0 find v(code0) at=$&settled
let final_code = 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)

* Transient gain after calibration, pin to mixer gate, from the 2.44 GHz
* components over 73 whole cycles
let window_end = settled + 73/2.44e9
let omega = 2*pi*2.44e9
let out_sin = v(out)*sin(omega*time)
let out_cos = v(out)*cos(omega*time)
let in_sin = v(rfin)*sin(omega*time)
let in_cos = v(rfin)*cos(omega*time)
meas tran out_s integ out_sin from=$&settled to=$&window_end
meas tran out_c integ out_cos from=$&settled to=$&window_end
meas tran in_s integ in_sin from=$&settled to=$&window_end
meas tran in_c integ in_cos from=$&settled to=$&window_end
let gain_db = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
echo "cal_time_ns = $&cal_time_ns"
echo "code = $&final_code"
echo "gain_db = $&gain_db"

* Centre of the final code and of the reset code, same sample. The code is
* kept as a variable, since the transient's vectors go with its plot.
set calibrated_code = $&final_code
alterparam force_code = $calibrated_code
rusage time
reset
ac lin 281 1.8e9 3.2e9
let gain = db(v(out)/v(rfin))
let slope = deriv(gain)
meas ac centre when slope=0 fall=1
let fc_ghz = centre/1e9
let fc_error_pct = abs(centre/2.44e9 - 1)*100
echo "fc_ghz = $&fc_ghz"
echo "fc_error_pct = $&fc_error_pct"
set centre_text = "$&fc_ghz"
set error_text = "$&fc_error_pct"
alterparam force_code = 7
rusage time
reset
ac lin 281 1.8e9 3.2e9
let gain = db(v(out)/v(rfin))
let slope = deriv(gain)
meas ac reset_centre when slope=0 fall=1
let spread_pct = abs(reset_centre/2.44e9 - 1)*100
echo "spread_pct = $&spread_pct"

* Code with most gain at 2.44 GHz in high gain, as the ac bench finds it,
* against the calibrated code. The loop's vectors live in the constant plot,
* which destroy leaves.
setplot const
let best_code = -1
let best_gain = -1000
let k = 0
while k < 16
  alterparam force_code = $&k
  rusage time
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(v(out)/v(rfin))
  if gain > best_gain
    let best_gain = gain
    let best_code = k
  end
  destroy all
  let k = k + 1
end
let code_offset = $calibrated_code - best_code
echo "best_code = $&best_code"
echo "code_offset = $&code_offset"
echo "calibrated: code $calibrated_code, centre $centre_text GHz, $error_text % from 2.44 GHz; most gain at code $&best_code"
rusage time
.endc
.end
