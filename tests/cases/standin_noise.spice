* ============================================================================
* standin_noise.spice        resistor input and ideal gain for the noise bench
* ============================================================================
* Element values are global parameters from the test header.

.subckt dulna_analog rfin out iref code3 code2 code1 code0 det_reset track strobe above
+ gain_low pd vdd vss

* Input resistor at the circuit temperature, noisy or not
Rin    rfin  vss  {input_r} noisy={input_noisy}

* In low gain the current noise of low_noise_r, at the circuit temperature,
* is added at the input without loading it. The resistor is shorted by
* Vextra, which senses its noise current.
Rextra extra vss  {low_noise_r}
Vextra extra vss  0
Bextra rfin  vss  I = i(Vextra) * u(v(gain_low) - {vdd/2})

* Noiseless gain to the mixer pin
Eout   out   vss  rfin vss  {output_gain}
Rabove above vss  1k
.ends dulna_analog
