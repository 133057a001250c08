* ============================================================================
* standin_input.spice        input stage as a linear two-port
* ============================================================================
* Element values are global parameters from the test header. In low gain
* the forward transconductance and the tank's bias current are scaled by
* low_gm_ratio; the input side does not change.

.subckt dulna_input rfin tank iref vbn gain_low pd vdd vss
Rin    rfin  vss   {input_r}
Cin    rfin  vss   {input_c}
Cfb    rfin  tank  {feedback_c}
Bfwd   tank  vss   I = ({forward_gm}*v(rfin) + {bias_i})
+                  * (1 + ({low_gm_ratio} - 1)*u(v(gain_low) - {vdd/2}))
Riref  iref  vss   10k
Rvbn   vbn   vss   10k
.ends dulna_input
