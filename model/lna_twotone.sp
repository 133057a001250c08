dulna model: two tones through the whole LNA
* ============================================================================
* lna_twotone.sp             transistor IIP3 at one code, outside CI
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/dulna_analog.spice
.include @ROOT@/benches/fixture.inc
.include @STDCELLS@

* ----------------------------------------------------------------------------
* Two tones, supply, loads and static code
* ----------------------------------------------------------------------------
* As in the ac bench: kit buffers drive the code and mode pins, the detector
* is held in reset, and the strobe and track are low.
Vdd    vdd   0     {vdd}
Vmix   vmix  0     {vdd}
Vlow   tone1 0     dc 0 sin(0 @TONE_V@ @TONE_LOW_HZ@)
Vhigh  port  tone1 dc 0 sin(0 @TONE_V@ @TONE_HIGH_HZ@)
Rs     port  p1    50
XCC    p1    rfin  @XCC@
XREF   iref  vdd 0                                          dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code=@CODE@ low=@LOW@
XDUT   rfin  out   iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out   vmix 0                                         dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(out) v(rfin)
tran 2.5p @STOP_NS@n 0 2.5p
linearize v(out) v(rfin)
let out = v(out)
let pin = v(rfin)
wrdata lna_twotone.txt pin out
let rows = length(out)
echo "lna_twotone_rows = $&rows"
.endc
.end
