dulna model: y-parameters of the input stage
* ============================================================================
* input_y.sp                 input stage alone, y11, y21 and y22
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc

* ----------------------------------------------------------------------------
* Port 1 driven, tank held at VDD
* ----------------------------------------------------------------------------
* The drive sits in series with the choke, so the choke keeps its DC drop,
* and Vrf carries only the stage's own input current.
Vdd    vdd    0      {vdd}
Vtank  tank   0      {vdd}
XREF1  iref1  vdd 0                   dulna_iref_source
XIN1   rfin   tank   iref1 vbn1 0     dulna_input
XL1    choke1 0                       dulna_choke
Vrf    rfin   choke1 dc 0 ac 1

* ----------------------------------------------------------------------------
* Port 2 driven, pin held at AC ground
* ----------------------------------------------------------------------------
* 1 F shorts the pin at RF and leaves the choke's DC path alone. The tank
* voltage over the pin voltage is then -y21/(y22 + Ytank) exactly, which is
* what the model's gain is.
Vout   tank2  0      dc {vdd} ac 1
XREF2  iref2  vdd 0                   dulna_iref_source
XIN2   rfin2  tank2  iref2 vbn2 0     dulna_input
XL2    rfin2  0                       dulna_choke
Cshort rfin2  0      1

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let itank_ma = -i(vtank)*1000
let pin_dc = v(rfin)
echo "input_itank_ma = $&itank_ma"
echo "input_pin_dc_v = $&pin_dc"

* Port currents flow into the stage
ac lin 51 2.2e9 2.7e9
let y11_re = real(-i(vrf)/v(rfin))
let y11_im = imag(-i(vrf)/v(rfin))
let y21_re = real(-i(vtank)/v(rfin))
let y21_im = imag(-i(vtank)/v(rfin))
let y22_re = real(-i(vout))
let y22_im = imag(-i(vout))
wrdata input_y.txt y11_re y11_im y21_re y21_im y22_re y22_im
echo "input_y_rows = 51"
.endc
.end
