* ============================================================================
* standin_compress.spice     resistive input and a cubic transfer to out
* ============================================================================
* Element values are global parameters from the test header. out is
* gain1 x + gain3 x^3 of x = v(rfin), with low_gain1 and low_gain3 in low
* gain. The fundamental of a tone of amplitude a at rfin is then exactly
* (gain1 + 3/4 gain3 a^2) a. out is clipped at 1 V, past the 1 dB point,
* so that the levels beyond it do not drive the mixer's gates to tens of
* volts. The gain peaks at code peak_code, 1% less a code away, so that the
* bench's code search has one answer.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss
Rin    rfin  vss  {input_r}
Bcode  code  vss  V = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
Bout   out   vss  V = max(-1, min(1, (
+                 ({gain1}*v(rfin) + {gain3}*v(rfin)*v(rfin)*v(rfin))*(1 - u(v(gain_low) - {vdd/2}))
+                 + ({low_gain1}*v(rfin) + {low_gain3}*v(rfin)*v(rfin)*v(rfin))*u(v(gain_low) - {vdd/2}))
+                 /(1 + 0.01*(v(code) - {peak_code})*(v(code) - {peak_code}))))
Rabove above vss  1k
Riref  iref  vss  10k
.ends dulna_analog
