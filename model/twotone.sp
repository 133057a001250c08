dulna model: two tones into the input stage alone, both gain modes
* ============================================================================
* twotone.sp                 input stage currents under two tones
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
Vglo   sel_lo 0      {vdd}
Vpon   sel_on 0      0
XG1    g1     sel_hi vdd 0                     sg13g2_buf_1
XP1    p1     sel_on vdd 0                     sg13g2_buf_1
XG2    g2     sel_lo vdd 0                     sg13g2_buf_1
XP2    p2     sel_on vdd 0                     sg13g2_buf_1

* ----------------------------------------------------------------------------
* Two tones on the pins, tanks held at VDD
* ----------------------------------------------------------------------------
* The pins are driven by an ideal source at the choke's DC drop, so that the
* currents' square and cube are the stage's own. Through 50 ohm the pin also
* carries the sum and difference tones that the stage's square returns to
* it, and the cube fitted from there came out five times too large with the
* wrong sign. The model rebuilds those tones from its own source network.
* Both stages hang on the same ideal source and do not load each other.
Vlow   tone1  0      dc @PIN_DC@ sin(@PIN_DC@ @TONE_V@ @TONE_LOW_HZ@)
Vhigh  rfin   tone1  dc 0 sin(0 @TONE_V@ @TONE_HIGH_HZ@)

Vtank1 tank1  0      {vdd}
XREF1  iref1  vdd 0                            dulna_iref_source
XIN1   stage1 tank1  iref1 vbn1 g1 p1 vdd 0    dulna_input
Vsens1 rfin   stage1 dc 0

Vtank2 tank2  0      {vdd}
XREF2  iref2  vdd 0                            dulna_iref_source
XIN2   stage2 tank2  iref2 vbn2 g2 p2 vdd 0    dulna_input
Vsens2 rfin   stage2 dc 0

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(rfin) i(vtank1) i(vsens1) i(vtank2) i(vsens2)
tran 2.5p @STOP_NS@n 0 2.5p
linearize v(rfin) i(vtank1) i(vsens1) i(vtank2) i(vsens2)
let pin = v(rfin)
let drain = -i(vtank1)
let input = i(vsens1)
let drain_low = -i(vtank2)
let input_low = i(vsens2)
wrdata twotone.txt pin drain input drain_low input_low
let rows = length(pin)
echo "twotone_rows = $&rows"
.endc
.end
