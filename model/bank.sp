dulna model: tuning bank with the tank coil at every code
* ============================================================================
* bank.sp                    bank and coil, admittance at the tank node
* ============================================================================
.include @HEADER@
.include @NETLIST@
.param code=7

* ----------------------------------------------------------------------------
* Bank, coil and the other tank loads as one capacitor
* ----------------------------------------------------------------------------
* The code pins take static levels: the bank's own inverters drive the
* switches, and the pins carry no signal in this run.
* Cloads holds the capacitance that the input stage, detector, output MIM and
* wiring add to the tank, so each code resonates where it does in the LNA.
Vdd    vdd   0     {vdd}
Vc0    code0 0     {vdd*(code-2*floor(code/2))}
Vc1    code1 0     {vdd*(floor(code/2)-2*floor(code/4))}
Vc2    code2 0     {vdd*(floor(code/4)-2*floor(code/8))}
Vc3    code3 0     {vdd*floor(code/8)}
XBANK  tank  code3 code2 code1 code0 vdd 0 dulna_bank
XL     vdd   tank  dulna_coil
Cloads tank  0     @CLOADS@
Iin    0     tank  dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1201 1.9e9 3.1e9
  let tank_g = real(1/v(tank))
  let tank_b = imag(1/v(tank))
  wrdata bank_{$k}.txt tank_g tank_b
  destroy all
end
echo "bank_codes = 16"
.endc
.end
