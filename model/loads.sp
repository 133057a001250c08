dulna model: tank loads, output coupling and input network
* ============================================================================
* loads.sp                   detector input, output MIM, coupling and choke
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @STDCELLS@

* ----------------------------------------------------------------------------
* Supply and mode pins
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vghi   sel_hi 0      0
Vpon   sel_on 0      0
XGL    gl     sel_hi vdd 0                     sg13g2_buf_1
XPD    pd     sel_on vdd 0                     sg13g2_buf_1

* ----------------------------------------------------------------------------
* Detector input with its bias and its own loads
* ----------------------------------------------------------------------------
* Held in reset, as the ac bench holds it once calibration is done. The
* input stage only supplies vbn here, which the gain mode does not move, so
* one mode serves both. A run with a second detector biased from a stage in
* low gain gave the same admittance to nine digits.
Vtin   tin    0      {vdd}
XREF   iref   vdd 0                            dulna_iref_source
XIN    rfin   tin    iref vbn gl pd vdd 0      dulna_input
XL1    rfin   0                                dulna_choke
Vdet   tdet   0      dc {vdd} ac 1
Vrst   rst    0      {vdd}
Vzero  low    0      0
XDET   tdet   rst    vdet vbn asleep vdd 0     dulna_detector
XTH    vdet   low    vbest vdd 0               dulna_th
XCMP   vdet   vbest  low above asleep pd vdd 0 dulna_comparator

* ----------------------------------------------------------------------------
* Output MIM into the mixer load
* ----------------------------------------------------------------------------
Vto    tout   0      dc {vdd} ac 1
Vmix   vmix   0      {vdd}
XCO    tout   out    @XCO@
Cwout  out    0      @CW_OUT@
XMIX   out    vmix 0                           dulna_mixer_load

* ----------------------------------------------------------------------------
* Source coupling MIM and input choke, each alone
* ----------------------------------------------------------------------------
Vcc    pcc    0      dc 0 ac 1
XCC    pcc    0      @XCC@
Vch    pch    0      dc 0 ac 1
XCH    pch    0                                dulna_choke

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

* Port currents flow into each load
ac lin 51 2.2e9 2.7e9
let det_re  = real(-i(vdet))
let det_im  = imag(-i(vdet))
let out_re  = real(-i(vto))
let out_im  = imag(-i(vto))
let h_re    = real(v(out))
let h_im    = imag(v(out))
let cc_re   = real(-1/i(vcc))
let cc_im   = imag(-1/i(vcc))
let ch_re   = real(-1/i(vch))
let ch_im   = imag(-1/i(vch))
wrdata loads.txt det_re det_im out_re out_im h_re h_im cc_re cc_im ch_re ch_im
echo "loads_rows = 51"
.endc
.end
