* ============================================================================
* fixture.inc                bench sources and loads around dulna
* ============================================================================

* ----------------------------------------------------------------------------
* Reference current source
* ----------------------------------------------------------------------------
* sg13_lv PMOS mirror from VDD, in weak inversion so that it stays saturated
* with 0.18 V across it (V(iref) reaches 0.88 V at ss_cold)
.subckt dulna_iref_source iref vdd vss
Iset  set  vss  50u
XMPD  set  set  vdd vdd  sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p pd=41.52u ps=62.12u
XMPO  iref set  vdd vdd  sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p pd=41.52u ps=62.12u
.ends dulna_iref_source

* ----------------------------------------------------------------------------
* Mixer input pair
* ----------------------------------------------------------------------------
* 20 um / 0.13 um a side, gates biased at 0.6 V through 50 kohm rppd, 1 mA tail.
* It has its own supply, so the LNA's power is measured alone.
.subckt dulna_mixer_load in vmix vss
Vbias  bias  vss  0.6
XRA    in    bias vss  rppd w=0.5u l=96u
XRB    inb   bias vss  rppd w=0.5u l=96u
XMA    da    in   tail vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p pd=21.52u ps=32.12u
XMB    db    inb  tail vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p pd=21.52u ps=32.12u
Rda    vmix  da   500
Rdb    vmix  db   500
Itail  tail  vss  1m
.ends dulna_mixer_load

* ----------------------------------------------------------------------------
* Static code and control drivers
* ----------------------------------------------------------------------------
* Kit buffers, as the logic drives these pins. code, low (gain_low) and off
* (pd) are parameters of the instance; the detector is held in reset and the
* strobe and track are low.
.subckt dulna_static_drive code3 code2 code1 code0 det_reset track strobe above gain_low pd vdd vss
+ code=7 low=0 off=0
Vc0   c0 vss  {vdd*(code-2*floor(code/2))}
Vc1   c1 vss  {vdd*(floor(code/2)-2*floor(code/4))}
Vc2   c2 vss  {vdd*(floor(code/4)-2*floor(code/8))}
Vc3   c3 vss  {vdd*floor(code/8)}
Vrst  rs vss  {vdd}
Vlow  gl vss  {vdd*low}
Voff  pw vss  {vdd*off}
XB0   code0     c0  vdd vss  sg13g2_buf_1
XB1   code1     c1  vdd vss  sg13g2_buf_1
XB2   code2     c2  vdd vss  sg13g2_buf_1
XB3   code3     c3  vdd vss  sg13g2_buf_1
XBR   det_reset rs  vdd vss  sg13g2_buf_1
XBT   track     vss vdd vss  sg13g2_buf_1
XBS   strobe    vss vdd vss  sg13g2_buf_1
XBA   above_buf above vdd vss sg13g2_buf_1
XBG   gain_low  gl  vdd vss  sg13g2_buf_1
XBP   pd        pw  vdd vss  sg13g2_buf_1
.ends dulna_static_drive
