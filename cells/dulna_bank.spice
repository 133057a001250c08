* ============================================================================
* dulna_bank.spice           4-bit switched MIM tuning bank
* ============================================================================
.subckt dulna_bank tank code3 code2 code1 code0 vdd vss

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* Trimmed on the extracted bank and input stage, so that the range sits
* about 2.44 GHz on typical capacitors (+7.5/-7.9% at tt) and stays two
* codes inside at the capacitor corners
XCF   tank vss  cap_cmim w=28.8u l=28.8u

* ----------------------------------------------------------------------------
* Binary branches
* ----------------------------------------------------------------------------
* Switch width doubles with the MIM, so every branch has the same on Q
* (about 25 at 1.08 V). Off capacitance is about 16% of each MIM, so the
* LSB step is about 47 fF.
XC0   tank b0   cap_cmim w=6u  l=6u
XS0   b0  gate0 vss vss sg13_lv_nmos w=16u  l=0.13u ng=4  as=4.24p  ad=3.04p  pd=17.52u ps=26.12u
XR0   b0  codeb0 vss  rppd w=0.5u l=38u
XC1   tank b1   cap_cmim w=6u  l=12u
XS1   b1  gate1 vss vss sg13_lv_nmos w=32u  l=0.13u ng=8  as=7.28p  ad=6.08p  pd=35.04u ps=43.64u
XR1   b1  codeb1 vss  rppd w=0.5u l=38u
XC2   tank b2   cap_cmim w=12u l=12u
XS2   b2  gate2 vss vss sg13_lv_nmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p pd=70.08u ps=78.68u
XR2   b2  codeb2 vss  rppd w=0.5u l=38u
XC3   tank b3   cap_cmim w=12u l=24u
XS3   b3  gate3 vss vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p pd=140.2u ps=148.8u
XR3   b3  codeb3 vss  rppd w=0.5u l=38u

* ----------------------------------------------------------------------------
* Gate filters
* ----------------------------------------------------------------------------
* 20 kohm into each switch gate, so the code drivers' channel noise and
* edges do not reach the tank (the corner is below 100 MHz even for the LSB)
XRG0  code0 gate0 vss rppd w=0.5u l=38u
XRG1  code1 gate1 vss rppd w=0.5u l=38u
XRG2  code2 gate2 vss rppd w=0.5u l=38u
XRG3  code3 gate3 vss rppd w=0.5u l=38u

* ----------------------------------------------------------------------------
* Local inverters
* ----------------------------------------------------------------------------
* An off branch is pulled to VDD through its 20 kohm, so its drain junction is
* reverse biased, and an on branch is pulled to ground. Neither state draws
* current. 20 kohm settles the MSB branch in 10 ns: a larger value lowers the
* noise a little but leaves the junction capacitance moving while the
* detector settles.
XN0   codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p pd=1.68u ps=1.68u
XP0   codeb0 code0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XN1   codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p pd=1.68u ps=1.68u
XP1   codeb1 code1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XN2   codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p pd=1.68u ps=1.68u
XP2   codeb2 code2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XN3   codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p pd=1.68u ps=1.68u
XP3   codeb3 code3 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u

.ends dulna_bank
