dulna model: y-parameters of the input stage in both gain modes
* ============================================================================
* input_y.sp                 input stage alone, y11, y21 and y22
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @STDCELLS@

* ----------------------------------------------------------------------------
* Supply and mode pins
* ----------------------------------------------------------------------------
* Kit buffers drive gain_low and pd, as the logic does. Each stage has its
* own pair, so that no control net is shared between stages.
Vdd     vdd     0       {vdd}
Vghi    sel_hi  0       0
Vglo    sel_lo  0       {vdd}
Vpon    sel_on  0       0
XG1h    g1h     sel_hi  vdd 0                       sg13g2_buf_1
XP1h    p1h     sel_on  vdd 0                       sg13g2_buf_1
XG2h    g2h     sel_hi  vdd 0                       sg13g2_buf_1
XP2h    p2h     sel_on  vdd 0                       sg13g2_buf_1
XG1l    g1l     sel_lo  vdd 0                       sg13g2_buf_1
XP1l    p1l     sel_on  vdd 0                       sg13g2_buf_1
XG2l    g2l     sel_lo  vdd 0                       sg13g2_buf_1
XP2l    p2l     sel_on  vdd 0                       sg13g2_buf_1

* ----------------------------------------------------------------------------
* Port 1 driven, tank held at VDD
* ----------------------------------------------------------------------------
* The drive sits in series with the choke, so the choke keeps its DC drop,
* and the port source carries only the stage's own input current.
Vtank1h tank1h  0       {vdd}
XREF1h  iref1h  vdd 0                               dulna_iref_source
XIN1h   rfin1h  tank1h  iref1h vbn1h g1h p1h vdd 0  dulna_input
XL1h    choke1h 0                                   dulna_choke
Vrf1h   rfin1h  choke1h dc 0 ac 1

Vtank1l tank1l  0       {vdd}
XREF1l  iref1l  vdd 0                               dulna_iref_source
XIN1l   rfin1l  tank1l  iref1l vbn1l g1l p1l vdd 0  dulna_input
XL1l    choke1l 0                                   dulna_choke
Vrf1l   rfin1l  choke1l dc 0 ac 1

* ----------------------------------------------------------------------------
* Port 2 driven, pin held at AC ground
* ----------------------------------------------------------------------------
* 1 F shorts the pin at RF and leaves the choke's DC path alone. The tank
* voltage over the pin voltage is then -y21/(y22 + Ytank) exactly, which is
* what the model's gain is.
Vout2h  tank2h  0       dc {vdd} ac 1
XREF2h  iref2h  vdd 0                               dulna_iref_source
XIN2h   rfin2h  tank2h  iref2h vbn2h g2h p2h vdd 0  dulna_input
XL2h    rfin2h  0                                   dulna_choke
Cshrt2h rfin2h  0       1

Vout2l  tank2l  0       dc {vdd} ac 1
XREF2l  iref2l  vdd 0                               dulna_iref_source
XIN2l   rfin2l  tank2l  iref2l vbn2l g2l p2l vdd 0  dulna_input
XL2l    rfin2l  0                                   dulna_choke
Cshrt2l rfin2l  0       1

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let itank_ma = -i(vtank1h)*1000
let itank_low_ma = -i(vtank1l)*1000
let pin_dc = v(rfin1h)
let pin_low_dc = v(rfin1l)
echo "input_itank_ma = $&itank_ma"
echo "input_itank_low_ma = $&itank_low_ma"
echo "input_pin_dc_v = $&pin_dc"
echo "input_pin_low_dc_v = $&pin_low_dc"

* Port currents flow into the stage
ac lin 51 2.2e9 2.7e9
let y11_re     = real(-i(vrf1h)/v(rfin1h))
let y11_im     = imag(-i(vrf1h)/v(rfin1h))
let y21_re     = real(-i(vtank1h)/v(rfin1h))
let y21_im     = imag(-i(vtank1h)/v(rfin1h))
let y22_re     = real(-i(vout2h))
let y22_im     = imag(-i(vout2h))
let y11_low_re = real(-i(vrf1l)/v(rfin1l))
let y11_low_im = imag(-i(vrf1l)/v(rfin1l))
let y21_low_re = real(-i(vtank1l)/v(rfin1l))
let y21_low_im = imag(-i(vtank1l)/v(rfin1l))
let y22_low_re = real(-i(vout2l))
let y22_low_im = imag(-i(vout2l))
wrdata input_y.txt y11_re y11_im y21_re y21_im y22_re y22_im y11_low_re y11_low_im y21_low_re y21_low_im y22_low_re y22_low_im
echo "input_y_rows = 51"
.endc
.end
