* ============================================================================
* standin_noise.spice        resistor input and ideal gain for the noise bench
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above vdd vss

* Input resistor at the circuit temperature, noisy or not
Rin    rfin  vss  {input_r} noisy={input_noisy}

* Noiseless gain to the mixer pin
Eout   out   vss  rfin vss  {output_gain}
Rabove above vss  1k
.ends dulna_analog
