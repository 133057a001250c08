* ============================================================================
* standin_open_out.spice     faulty stand-in that leaves out unconnected
* ============================================================================

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above vdd vss
Rin    rfin  vss  50
Rabove above vss  1k
XIN    vdd vss  standin_device
.ends dulna_analog

.subckt standin_device vdd vss
XM1   vdd vdd src vss  sg13_lv_nmos w=10u l=0.13u ng=1
Rsrc  src vss  2k
.ends standin_device
