* ============================================================================
* standin_input.spice        input stage as a linear two-port
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_input rfin tank iref vbn vss
Rin    rfin  vss   {input_r}
Cin    rfin  vss   {input_c}
Cfb    rfin  tank  {feedback_c}
Gfwd   tank  vss   rfin vss  {forward_gm}
Ibias  tank  vss   {bias_i}
Riref  iref  vss   10k
Rvbn   vbn   vss   10k
.ends dulna_input
