dulna caltrace: code, VDET and VBEST through one start-up calibration
* ============================================================================
* caltrace.sp                calibration trace for the datasheet
* ============================================================================
.include $ROOT/benches/cal_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(enable) v(done) v(code3) v(code2) v(code1) v(code0) v(xdut.vdet) v(xdut.vbest)
* The output step is 0.5 ns, enough for the plot. The 14 ps limit on the
* internal step is the one of the cal bench.
tran 500p 1235n 0 14p
linearize v(enable) v(done) v(code3) v(code2) v(code1) v(code0) v(xdut.vdet) v(xdut.vbest)
let half = vdd/2
let code = 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let vdet_mv = v(xdut.vdet)*1000
let vbest_mv = v(xdut.vbest)*1000
wrdata caltrace.dat code vdet_mv vbest_mv
meas tran done_at when v(done)=half rise=1
meas tran final_code find code at=1080n
let done_ns = done_at/1n
echo "done_ns = $&done_ns"
echo "code = $&final_code"
.endc
.end
