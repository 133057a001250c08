dulna model: detector transfer and settling
* ============================================================================
* detector.sp                detector with its hold and comparator loads
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @STDCELLS@

* ----------------------------------------------------------------------------
* Bias from the input stage, tank driven by a stepped tone
* ----------------------------------------------------------------------------
* The envelope steps through the levels of Venv, each held long enough to
* settle. The tank node is driven directly, because the fit wants VDET
* against the tank amplitude itself. The model's own tank carries the
* detector's input load (loads.sp). Track is low, as it is while the
* comparator decides. The stage runs in high gain, as in a calibration.
Vdd    vdd   0     {vdd}
Vghi   selhi 0     0
Vpon   selon 0     0
XGL    gl    selhi vdd 0                     sg13g2_buf_1
XPD    pd    selon vdd 0                     sg13g2_buf_1
Vtin   tin   0     {vdd}
XREF   iref  vdd 0                           dulna_iref_source
XIN    rfin  tin iref vbn gl pd vdd 0        dulna_input
XL1    rfin  0                               dulna_choke
Venv   env   0     pwl(@ENVELOPE@)
Btank  tank  0     v = {vdd} + v(env)*sin(2*pi*@CARRIER_HZ@*time)
Vrst   rst   0     0
Vtrk   trk   0     0
Vlow   low   0     0
XDET   tank  rst vdet vbn asleep vdd 0       dulna_detector
XTH    vdet  trk vbest vdd 0                 dulna_th
XCMP   vdet  vbest low above asleep pd vdd 0 dulna_comparator

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(vdet) v(env)
tran 5p @STOP_NS@n 0 20p
linearize v(vdet) v(env)
let vdet = v(vdet)
let envelope = v(env)
wrdata detector.txt vdet envelope
let rows = length(vdet)
echo "detector_rows = $&rows"
.endc
.end
