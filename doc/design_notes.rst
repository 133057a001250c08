============
Design notes
============

Each note below records a design failure met while the first cut was built:
what failed, its cause and the fix. Figures come from schematic runs at the
corner named.

1. Tank centred at 3.18 GHz
===========================

The first tank resonated at 3.18 GHz at code 7 (ac, tt). The fixed MIM had
been sized before the cascode, bank and output loads were known, and the
tank had 1.25 pF instead of 2.13 pF. The fixed MIM was raised from 20 x 20 um
to 31 x 31 um, which puts code 7 at 2.45 GHz.

2. Noise figure of 6.1 dB at ss_hot
===================================

The noise figure at ss_hot was 6.1 dB against the 6 dB limit (noise, code 4).
The largest shares were M1, the coil, M2, the on switches, and the channel
noise of the kit buffers that drive the code pins, which reached the tank
through the switches' gate-drain capacitance. A 20 kohm rppd now filters each
switch gate, M1 has 33 fingers (1.5 mA instead of 1.37 mA, so more gm), and
M2 is 120 um wide instead of 200 um, which shrinks the cascode node. The
figure is now 5.75 dB.

3. Transient gain 1.8 dB above the AC gain
==========================================

With 78 kohm bias resistors on the off branches, the transient gain after
calibration read 11.3 dB at code 0 where the AC gain at that code is 9.5 dB
(cal, tt, stand-in front end). An off branch charges from 0 V to VDD through
its resistor after the switch opens, with a time constant near 40 ns for the
MSB, so the drain junction capacitance was still moving when the gain was
measured, and during every detector slot of the scan as well. The resistors
are back at 20 kohm (10 ns for the MSB), which costs 0.04 dB of noise figure.

4. Calibration run of 227 s
===========================

The first whole-circuit transient took 227 s of CPU on one thread with
reltol 1e-4 (cal, tt, stand-in front end), close to the 4 minute budget before
the detector and comparator were added. The default reltol of 1e-3 with gear
integration takes 90 s for the same run. Whether the decisions still resolve
a 3 mV difference at that tolerance is checked by the detector transient.

5. Operating point of the logic
===============================

d_cosim holds its outputs low until the first time step, so at the operating
point the bank saw code 0 and the detector was out of reset. The wrapper now
sends the bits that reset high (code 2 to 0, det_reset) inverted, and the
netlist inverts them back, so the operating point shows the reset state. For
the same reason an override cannot reach the bank at an operating point, and
the calibration bench pins the final code at its dac bridges for the centre
measurement instead.

6. Verilator build
==================

vlnggen names the library after the first source ending in .v, so with only
.sv sources it wrote a hidden library. The make rule links the wrapper under
a .v name. Without --x-initial-edge, a reset that is low from time zero never
reached the registers and every output stayed low.

7. Bench measures caught by the known-answer tests
==================================================

The known-answer tests (``make test``) found five faults in the first benches,
each with an ideal stand-in of known response in place of the circuit:

- The ripple missed the band edge at 2.4835 GHz, because the 5 MHz grid of the
  wide sweep stops at 2.480 GHz (0.305 dB read for 0.346 dB). The ripple now
  comes from its own sweep of the band.
- The source resistor of the noise bench was given ``temp=16.85``, which
  ngspice 45 takes as an offset from the nominal temperature, so the source
  sat at 317 K. The resistor is now noiseless and its 290 K noise is added in
  the noise figure.
- ``linearize`` in the calibration bench opened a new plot, so the calibration
  time, the final code and the gain window were out of reach. The gain now
  integrates the raw transient points.
- Gear integration at the 20 ps step damped the 2.44 GHz tank and read the
  transient gain 0.8 dB low. The calibration bench uses the trapezoidal rule,
  which reads within 0.25 dB of the analytic gain on a code 1% off centre.
- The CPU time was read after two resets, which restart the count. rusage is
  now called right after the transient.

8. Decision-path bench without an operating point at ss_cold
=============================================================

The detector, track-and-hold and comparator bench found no operating point
at ss_cold (1.08 V, -40 C): gmin stepping failed, and every decision-path row
went unmeasured there. The same blocks start in the whole-circuit bench. The
bench now allows 1000 iterations and 100 source steps for its operating
point (first attempt).

9. Input transconductance under its budget at ss_hot
====================================================

M1's gm + gmb is 15.8 mS at ss_hot against a budget floor of 20 mS (ac,
ss_hot), and 19.6 mS at tt against 25 mS. M1 runs near weak inversion, where
gm/Id falls with temperature. The rows still hold there (gain 13.0 dB, S11
-16.2 dB, noise figure 5.65 dB), because the tank resistance is above its
floor and the input match is set by the choke's resonance. The gain margin at
ss_hot is 2 dB, so the drawn core's wiring must be checked against it.

10. First held level after idle
===============================

After idle the held level of code 0 comes out 10.9 mV above VDET at ss_cold
(detpath, first_vdet_minus_vbest_mv), and within 0.9 mV at the other corners.
The track-and-hold starts from a stale level far from the first VDET, and the
comparator's large preamp input loads the hold node for longer than the
10 ns track phase. Later codes step by a few millivolts and are held within
0.06 mV. A trial bench that held track high through the whole code-0 slot
brought the error to -0.03 mV. That needs a change in dulna_cal and is open
in signoff/pending.
