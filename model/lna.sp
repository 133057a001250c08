dulna model: whole LNA gain at 2.44 GHz at every code, both gain modes
* ============================================================================
* lna.sp                     transistor gain for the model comparison
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/dulna_analog.spice
.include @ROOT@/benches/fixture.inc
.include @STDCELLS@
.param code=7 low=0

* ----------------------------------------------------------------------------
* Port, supply, loads and static code
* ----------------------------------------------------------------------------
* As in the ac bench: kit buffers drive the code and mode pins, the detector
* is held in reset, and the strobe and track are low.
Vdd    vdd   0     {vdd}
Vmix   vmix  0     {vdd}
Vrf    port  0     dc 0 ac 1
Rs     port  p1    50
XCC    p1    rfin  @XCC@
XREF   iref  vdd 0                                          dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin  out   iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out   vmix 0                                         dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4
option numdgt=9

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 @CARRIER_HZ@ @CARRIER_HZ@
  let gain = db(v(out)/v(rfin))
  echo "lna_gain_db_$k = $&gain"
  destroy all
end

* Low gain at every code, since one calibration in high gain serves both
alterparam low = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 @CARRIER_HZ@ @CARRIER_HZ@
  let gain = db(v(out)/v(rfin))
  echo "lna_gain_low_db_$k = $&gain"
  destroy all
end
.endc
.end
