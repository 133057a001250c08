dulna model: two tones into the input stage alone
* ============================================================================
* twotone.sp                 input stage currents under two tones
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc

* ----------------------------------------------------------------------------
* Two tones on the pin, tank held at VDD
* ----------------------------------------------------------------------------
* The pin is driven by an ideal source at the choke's DC drop, so that the
* currents' square and cube are the stage's own. Through 50 ohm the pin also
* carries the sum and difference tones that the stage's square returns to
* it, and the cube fitted from there came out five times too large with the
* wrong sign. The model rebuilds those tones from its own source network.
Vdd    vdd   0     {vdd}
Vtank  tank  0     {vdd}
XREF   iref  vdd 0                    dulna_iref_source
XIN    stage tank  iref vbn 0         dulna_input
Vsense rfin  stage dc 0
Vlow   tone1 0     dc @PIN_DC@ sin(@PIN_DC@ @TONE_V@ @TONE_LOW_HZ@)
Vhigh  rfin  tone1 dc 0 sin(0 @TONE_V@ @TONE_HIGH_HZ@)

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(rfin) i(vtank) i(vsense)
tran 2.5p @STOP_NS@n 0 2.5p
linearize v(rfin) i(vtank) i(vsense)
let drain = -i(vtank)
let input = i(vsense)
let pin = v(rfin)
wrdata twotone.txt pin drain input
let rows = length(pin)
echo "twotone_rows = $&rows"
.endc
.end
