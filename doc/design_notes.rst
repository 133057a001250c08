============
Design notes
============

Each note below records a design failure met while the circuit and the
drawn core were built: what failed, its cause and the fix. The bench and
corner of each figure are named beside it. Notes 1 to 15 come from
schematic runs. From note 16 on, the input stage and the bank are the
extracted cells wherever a note does not say otherwise, while the detector,
track-and-hold and comparator stay schematics.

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

11. Noise margin at the crossings
=================================

At 1.5 mA the noise figure reached 5.96 dB at ff, 1.08 V, 105 C with bcs
passives (schematic), 0.04 dB inside the limit before any layout. The input
current was raised to about 2.1 mA at tt by a finger ratio of 50 between M1
and M3 (M1 at 4 um fingers, 0.3 um). M1's lower VDS costs about 14% of
current, so the current ratio is about 43. The noise figure is now 4.76 dB at
that crossing, the worst of seven conditions.

12. Transconductance against temperature and S11
================================================

Near weak inversion M1's gm fell by a third from cold to hot, so a width
large enough for 20 mS hot put 1/gm near 31 ohm cold and S11 toward -12 dB at
ff_cold with wcs passives. Shorter, narrower fingers at 0.3 um keep M1 in
moderate inversion, where gm moves less with temperature. The schematic gives
S11 of -13.0 dB or lower at every corner and crossing.

13. Reference stack over 0.90 V at ss_cold
==========================================

With the higher mirror ratio, M2's VGS rose while M4's did not, and the
larger replica resistor lifted M3's source, so V(iref) reached about 0.92 V
at ss_cold. M4 is now 480 um wide at 4 um (24 fingers), deeper in weak
inversion, and V(iref) is 0.883 V there.

14. Gate MIMs larger than the generator draws
=============================================

The kit's Magic MIM procedure stops at 30 um a side unless its limits are
raised, so a single 58 um MIM could not be placed without overriding it.
CG1 and CG2 are sets of 30 um units (six and four). The fixed MIM of the
bank is drawn with the limits raised to the rule's 75 um.

15. Mirror error with mismatch
==============================

Eight fixed-seed mismatch samples at tt put M1's current between -4.7% and
+5.8% of 43 times the reference (bias, sigma 3.8%), inside the 10% row. The
row ``mirror_error_mismatch`` keeps it.

16. Tuning range after the bank was drawn
=========================================

With the extracted bank the range at tt moved from +6.9/-9.3% to +5.7/-9.1%
(ac, tt, extracted bank with resistance, schematic input stage). The drawn
tank bus, bands and switch straps carry more capacitance than the 30 fF
estimate. The fixed MIM was cut from 31 um to 30.3 um a side, which gives
+8.1/-7.6% at tt and leaves 3.9% above 2.44 GHz at ss_cold and 3.1% below it
at ff_cold (ac, extracted bank with capacitance only).

17. Calibration run past its CPU budget on the extracted core
=============================================================

With the bank extracted with wire resistance (1306 resistors), one
calibration run took 341 s of CPU at tt, and 194 s with capacitance only, with
the input stage still schematic. With both cells extracted with capacitance
only it took 337 s, because Magic writes every finger as its own transistor
(109 in the input stage, 68 in the bank). The whole-circuit configuration
now extracts both cells with capacitance only, and ``make layout`` writes
each netlist back with its equal fingers as one instance of the kit device
with m set to their count (``layout/merge_fingers.tcl``). The kit scales
mismatch with m, and ac and noise at tt give the same figures to the last
printed digit (gain 17.874 dB, noise figure 3.556 dB) on both netlists. The
run now takes 169 s. The cells' own configurations keep wire resistance: it
cost 0.28 dB of gain at tt in ``ac`` with the bank alone (17.43 against
17.71 dB) and about 3% of y21 in the input stage.

18. Calibrated code lost after the transient
============================================

The start-up bench printed an empty code in its summary line, because the
final code was a vector of the transient's plot, which the centre run
replaces. The code is now copied into a variable before the reset.

19. Magic DRC from the GDS
==========================

Magic's DRC read from the written GDS reported 20 MIM.e errors on the bank
(MIM spacing to unrelated Metal6) where the kit's KLayout deck reports none.
Read back from GDS, the generated MIM cells lose the layer distinctions that
the generator drew. Each layout script now writes its Magic view beside the
GDS, and ``make drc`` runs Magic's DRC on that view, which gives no error.

20. Rules that the kit's deck does not measure
==============================================

The kit's KLayout deck checks LU.b on whole N+ areas against an octagonal
reach, and it does not flag the gap between two lines that are both wide.
The project's rule script measures every part of an N+ area outside a well
against a round 20 um reach of a substrate tie, and every gap beside a wide
line on Metal1 to Metal5 and TopMetal2, whether the other line is wide or
not.

21. Drawn input stage
=====================

The first drawing of the input stage put the cascode columns on every metal
layer, which coupled 101 fF between the cascode node and tank and 39 fF to
rfin. They now stay on Metal1, which gives 55 and 22 fF, and y21 at ss_hot
rose to 21.07 mS (y21, extracted with resistance). The vbn gate bar fed from
one end cost 0.8% of y21, so a Metal2 and Metal3 bus runs under each half of
M1. M4's own Metal1 gate bar sat in series with CG2, so iref reaches CG2 over
M4 on Metal2 and Metal3. Magic's DRC rejected the first plate wiring of the
gate MIMs (TopMetal1 within 0.6 um of unrelated MIMs, TopMetal1 wider than
30 um, plates closer than 1.64 um) while the kit's KLayout deck passed it.
Each column of MIMs is now joined by its own TopMetal2 strap, as in the bank.

22. Gate residual on the extracted input stage
==============================================

The share of the source swing on M1's gate rose from 9.3% on the schematic
to 10.5% on the extracted input stage with capacitance only and 11.7% with
wire resistance at ff_cold (ac). The row holds at 12%. Moving the vss port
onto the Metal5 sheet under the MIMs did not change it (11.8%), so the vss
return is not the cause.

23. Calibration a code high in the transient
============================================

On the extracted core the calibration at tt kept code 5, whose centre is
1.79% above 2.44 GHz, while ac puts code 6 closest (cal, tt). The detector
gave 0.7 mV more for code 5 than for code 6. The trapezoidal rule at the
20 ps maximum step resonates an LC tank low by about (2 pi f h)^2/12, 0.8% at
2.44 GHz, so every code looked 0.8% lower in the transient than in ac. At a
10 ps step the detector peaked at code 6, 8 mV above code 5. The step is now
14 ps (0.4%), which keeps one calibration run inside its CPU budget.

24. Comparator decisions that followed the previous strobe
==========================================================

With the decision path driven by the logic itself, the comparator rejected a
level 3 mV up and kept one 3 mV down at tt (detpath, pass 2). Its preamp had
large input gates on 50 to 60 kohm loads, so it took 10 to 30 ns to recover
after a strobe or from a stale held level, and each decision followed the
previous one. Each preamp stage now runs at 16 uA into about 30 kohm, and the
latch inputs are 4 um2, which keeps the kick at each strobe off the preamp.

25. Held level that followed VDET
=================================

The held level moved by 0.28 to 0.39 of VDET's movement (detpath, coupling
figures), through the gate charge of the preamp pair, whose common source
follows VDET. The pair now runs in weak inversion (512 um at 0.5 um) with
1 kohm of source degeneration, and the hold capacitor is 4 pF. The coupling is
0.04 to 0.07. The pair's cascodes have their bulk tied to their source,
because the pair kept only 0.03 V of VDS at a VDET of 0.09 V. With 4 pF on the
hold node the VDET side of the switch takes more than half of the switch's
channel charge, so the dummy is 3.6 um and not half of the 8 um switch (a
half-size dummy left 0.16 mV of pedestal). A 2 pF MIM on VDET filters the
detector's ripple, which reached 0.24 mV at ff_cold.

26. Detector tail current after the input stage changed
=======================================================

The detector's tails were single fingers of the first input stage's M3
(6 um at 0.4 um, no source resistor). With the new M3 (4 um at 0.3 um over
its choke-drop replica) the same vbn put the detector at 313 uA instead of
about 200 uA at ss_hot, and the decision signal fell to 2.85 mV against 3 mV
(detpath, ss_hot). The rectifier and gain-stage tails are now copies of the
new M3 with its replica resistor (50 uA each), which gives 3.36 mV there. With
the follower at two copies, VDET no longer followed a new level within the
10 ns track phase at ss_cold (same level 0.28 mV against 0.2 mV), so the
follower tail is four copies (200 uA).

27. Detector start-up from sleep
================================

The detector settled within 0.1 mV only 88 to 105 ns after it woke from
sleep (detloop), against the 50 ns of the code-0 slot that follow the
release. Three designs missed: the first cut's tails (32.8 to 102.9 ns),
copies of the new M3 with a two-copy follower (58.6 to 90.2 ns), and the same
with a four-copy follower (88.5 to 104.5 ns). Two causes showed in the
waveforms at tt and ss_cold. Each tail switched off fell into triode, and
waking it kicked vbn through its gate; vbn then recovered against CG1 over
about 100 ns while VDET crept by 0.3 mV. The rectifier's common node
floated up to 0.9 V in sleep, and at wake it slewed down on the 50 uA tail,
which overshot VDET by up to 150 mV.

The rectifier now stays biased in sleep, and the follower's tail current is
steered to vdd while asleep instead of being switched off. Only the gain
stage sleeps, and VDET is still parked at vss. Start-up is 38.5 to 46.3 ns
at the four corners (detloop), and the other detpath rows are unchanged.
Idle power at tt rose from 2.73 to 3.03 mW (power, schematic of the
detector), inside the 3.5 mW budget. Steering the rectifier and gain-stage
tails as well gave 54.5 ns at tt, because the rectifier's nodes still
started from vdd.

28. Bench traps in the decision-path benches
============================================

``reset`` in an ngspice control block drops the save list, and after it the
name vdd resolved to the node vector, so an echo of a figure that used it
printed a whole vector and failed. A one-period ``meas avg`` window snaps to
time points and read up to 8% of false overshoot in the bias-step run, so
detloop averages over whole periods of a linearised waveform.

29. Extraction that read back the project's own netlist
=======================================================

Once ``signoff/dulna.toml`` named the merged netlists as the cells'
extraction, ``signoff extract`` on that configuration wrote the merged
netlist back, and the merge stopped on instances that already carried m.
``make layout`` now extracts from ``layout/extract.toml``, a configuration of
its own outside ``signoff/`` that holds the two cells with capacitance only
and no netlist of the project's.

30. Stand-in switches that stayed open in AC
============================================

The first stand-in bank for the ``bank_step`` known-answer test switched its
capacitors with ngspice's voltage-controlled switch. Its operating point
showed every control pin at the right level, yet every AC run read the fixed
capacitor alone, because the switch keeps its initial off state into an AC
analysis. The stand-in now uses a behavioural conductance for each bit.

31. Decision signal at the hot crossings
========================================

At ff, 1.08 V, 105 C and at ss, 1.08 V, 105 C, both with bcs passives, the
decision signal for 63 against 60 mV of tank amplitude is 2.14 and 2.45 mV
against the 3 mV budget (make crossings). Two changes were run at the three
crossings and the four corners. Source degeneration of the gain stage at
1.0 instead of 1.5 kohm gave 2.28 mV at ff, 1.08 V, 105 C, and rectifier
loads 30% larger gave 2.43 mV. Both took same_level past 0.2 mV (0.245 mV at
ff, 1.32 V, -40 C with wcs passives, and 0.267 mV at ss_cold), so neither was
kept. The weak point is the rectifier's conversion when hot with low
resistor values, not the gain stage. The comparator still keeps 3 mV up and
rejects 3 mV down at every crossing, and the calibration at ff, 1.08 V,
105 C keeps the right code.


32. Calibration run over its CPU budget under load
==================================================

One calibration run took 212 to 265 s of CPU on one thread in the
clean-clone CI runs before the detector was changed (note 27), where the
twelve runs of the cal bench share 8 cores with the other benches, against
a budget of 240 s. Capacitance-only extraction and merged fingers had taken
it from 337 s to that figure (note 17). The KLU solver was tried on the same
deck at tt and gave 198 s against 195 s for the default solver, with the
same calibrated code, so it was not kept: the PSP device evaluations, not
the matrix, set the time. The clean-clone CI run of 30183a0, with the
detector of note 27, took 181 to 188 s for all twelve runs. No run separated
the share of the detector change from that of the machine's load.

33. Model fit that missed the transistors
=========================================

The first fits of the real-number model missed in three ways (model bench,
tt and ss_hot). A two-tone run of the input stage through 50 ohm put the
sum and difference tones of the stage's square back on the pin, and the
cube fitted from it came out five times too large with the wrong sign, so
the model's IIP3 read 3 dB low. The pin is now driven by an ideal source at
the choke's DC drop, and the model applies the fitted square and cube at the
pin and rebuilds those tones through its own source network. A plain
parallel RLC per code put every gain peak 0.37% low, which moved the
model's calibration a code at ss_hot and ff_cold. The coil's loss is now a
series resistance fitted from the conductance and its slope at each code's
resonance. Sampling the source at 25 ps without a reconstruction filter read
the pin up to 1.8% high and the gain 0.1 dB low. The samples are now joined
by ramps and pass a two-pole 10 GHz filter scaled to unit gain at 2.44 GHz.
The model now meets the transistors within 0.006 dB at every corner.

34. Failures hidden by the test runner
======================================

The loop that runs the flow, logic, model and datasheet case scripts in
``tests/run.tcl`` first kept each script's exit status in the runner's own
failure counter, which reset it, so ``make test`` printed no failure while
the three cal measure tests failed. The loop has its own variable now. Those
tests failed because the cal bench's circuit had moved into
``benches/cal_circuit.inc``, which the known-answer tests did not read, so
they found no include of the top to swap for their stand-in. They now read
that file in place.


35. Charge that a gain-mode change takes from iref
==================================================

Each gain-mode change charges the gate of one 240 um group of M2 from
iref. With CG2 at 5.5 pF, iref dipped by 24.5 mV at tt (a transient of the
input stage schematic alone, its gain_low pin driven by a kit buffer), and M4 carried the dip onto vbn, so M1's current fell by 8% and
came back within 0.6% (about 0.05 dB) only after 135 to 145 ns at the
four corners. Two group MIMs (CG2 at 8.2 pF) bring the dip to 16 to
22 mV, but not the recovery, which the bias loop sets: a larger CG2 makes
a smaller dip that recovers more slowly. Smaller switches (80 um PMOS)
changed the dip by under 25%, since the group's own gate charge dominates.
The calibration's 7-cycle settle phase before code 0 covers the recovery.

36. Centre trim that the extraction did not need
================================================

On the schematic, the tank saw 31 to 39 fF more in high gain than in low
gain (input stage alone, y22 at the tank port), a low-gain centre 0.8% above
the high-gain one against the 0.5% budget. The cascode's output conductance
against its capacitive source node shows on the tank as capacitance while
the whole tank group is on. A switched 5.3 um MIM that added about 37 fF in
low gain brought the two centres within 0.03% on the schematic. On the
extracted cell the difference was gone: the 56 fF between the cascode node
and the tank strap sits on the tank as plain capacitance once the dump group
holds the cascode node in low gain, and it cancels the cascode term. With
the trim the extracted centres were 0.66% apart at tt, so the trim branch
was removed from the schematic and the layout. Without it the centres are
0.07 to 0.33% apart at the four corners (ac, extracted).

37. Tuning range after the input stage was redrawn
==================================================

The redrawn input stage put 50 to 60 fF more on the tank (the interleaved
tank and dump segments couple 50 fF to vdd), which moved the tuning range
down: +5.5/-9.2% at tt, and 1.6% of margin above 2.44 GHz at ss_hot
against the 2.4% row (tune, extracted). The bank's fixed MIM went from
29.6 to 28.8 um, which gives +7.5/-7.9% at tt and margins of 3.5% at
ss_hot and 3.6% at ff_cold.

38. iref dip on the extracted input stage
=========================================

With CG2 at 8.2 pF the schematic stage moved iref by 16 to 22 mV on a gain
step, but the extracted one by 28 to 34 mV in the whole circuit (modes, four
corners), over the 30 mV budget. The drawn gate lanes and switch wiring add
30 to 55 fF to each switched gate, and the gate_tank lane ran beside the iref
lane alone (92 fF between them). Putting the iref lane between the two gate
lanes, which swing in opposite directions, balanced that coupling (92 and
96 fF) but took only 1.4 mV off. A gate-oxide decap of 240 um at 2 um under
the CG2 MIMs, about 2.9 pF in 480 um2 of otherwise empty substrate, brought
the move to 19 to 23 mV without growing the cell.

39. Noise figure after the steering
===================================

The noise figure at ss_hot rose from 4.66 to 5.34 dB (noise, extracted),
and to 5.56 dB at ff, 1.08 V, 105 C with bcs passives, inside the 6 dB limit
and the 5.6 dB budget but with little margin. The dump group's sources and
wiring sit on the cascode node, whose capacitance lets more of M2's channel
noise reach the tank. On the schematic at ss_hot the stage gives 4.99 dB,
4.75 dB with the dump group cut to 40 um and 4.94 dB with switches of twice
the width, so the cascode node's capacitance, not the switches' resistance,
sets most of the loss.

40. Calibration run over its CPU budget
=======================================

One calibration run took 286 to 295 s of CPU at tt on this machine with the
redrawn input stage (cal, both with and without gain_low_req, other runs
sharing the cores), against the 240 s budget, where the landed design took
228 s under the same conditions. The settle phase makes the transient 140 ns
longer (13%), and the redrawn input stage came out of the finger merge as 29
instances instead of 10, because the merge kept fingers with different
junction areas apart. Junction charge is linear in area and perimeter at
given terminal voltages, so the merge now sums the areas and perimeters of
each side and writes their mean with m, which keeps each net's totals
exact. The input stage is 18 instances and the bank 12, and the
y-parameters of the merged and unmerged extractions agree to five digits
(input stage alone, ss_hot, both modes). One run then took 277 to 281 s
under the same load, and 245 to 259 s in the clean-clone CI run of 220793a,
still over the budget. A largest step of 15 ps instead of 14 ps was then run
beside the 14 ps deck on the same machine: 240 and 254 s against 267 and
258 s at tt and ss_hot, with the same codes and centres. It was not kept,
because ss_hot stayed over the budget and the larger step warps the tank's
resonance further (design note 23). The figure stands in
``signoff/pending``.

41. Calibration between two codes of equal gain
===============================================

In the CI run of 220793a the calibration kept code 2 at ss_hot and code 10
at ff_cold, one below the code with most gain at 2.44 GHz, and 1.07% and
0.77% from 2.44 GHz (limit 2%). The transistor gains at 2.44 GHz of those
code pairs differ by 0.007 and 0.033 dB (model bench, whole LNA), far under
the 0.42 dB (3 mV) that the decision path is designed to resolve, so the
choice between them is a tie. The earlier design kept code 3 at ss_hot,
where the tank sat differently before the input stage was redrawn.

42. Detector ripple read low
============================

The known-answer test of the detpath bench showed that its ripple figure
reads about 0.71 of a known ripple at 4.88 GHz, because gear steps of up to
20 ps damp it, and that the largest swing also takes in the step changes at
the clock edges. The two cases stay in as listed misses. The design's own
ripple reads 10 to 32 uV at the four corners, so its true value, at most
about 45 uV, stays under half of the 0.1 mV budget. The bench was not changed,
since a 5 ps step through the whole run would take four times its CPU.

43. CI over its CPU budget
==========================

A clean clone of 193238b took 10,791 s of CPU in ``.ci/run`` on an 8-core
machine, against the 7,200 s that the plan allows (dulna architecture,
section 12.5, Simulation cost); the project's earlier clean-clone runs took
8,515 to 8,952 s. Three causes: the known-answer tests of the calibration
summary, the CPU-time reader and the detector path ran whole circuits
through the kit's standard cells (make test took about 1,500 s of that run);
the ``detpath``, ``pdown`` and ``compress`` transients ran past what their
rows read, and ``modes`` carried its tone through stretches that no row
reads; and the bank fault ran the whole model bench, its transients and the
Icarus model, for a row that needs three AC runs.

Fixes, each measured at tt on this machine beside the deck it replaced:

- The measurement tests run their stand-in circuits with behavioural
  standard cells (``tests/cases/standin_stdcells.spice``: a tanh threshold,
  a 100 ps lag for the buffers and 530 ps for the delay gate). The cases
  that ran through the kit's cells (cal_above_high, cal_above_low,
  cal_cpu_seconds, detpath_a, detpath_b, modes_a, pdown_a and the power
  cases) took about 800 s in the review's run and about 80 s in the
  printed case times of the CI run of 0a6d4c4; every case stays, and
  detpath_ripple_a, a listed miss through the kit's cells, now reads within
  3%, while detpath_ripple_b stays a listed miss.
- ``detpath``'s first pass stops at 770 ns, after the strobe of slot 8:
  212 against 155 s, the same figures to the last digit. Its idle current,
  scan time and final code were printed only and are gone.
- ``modes`` turns the tone off from pd's rise until 35 ns before the
  wake-up window: 133 against 154 s, wake error 0.0510 against 0.0513 dB.
  Turning it off everywhere but the five gain windows saved a little more
  but read the iref excursion 1 mV lower, and was not kept. A largest step
  of 100 ps instead of 20 ps read the high gain 13.5 dB against 18.08 dB,
  and was not kept either.
- ``pdown``'s power-down stretches are 400, 200 and 200 ns instead of 600,
  300 and 300: 73 against 80 s; the currents read a little higher (0.076
  against 0.058 uA after the calibration at tt), against 5 uA.
- ``compress`` stops the high-gain run after the 0 dBm step, where high
  gain has compressed at every corner (-7.3 to -5.7 dBm): 68 against 75 s,
  the same figures.
- The bank's Q row comes from the tank bench, ``model/fit.tcl --tank``, the
  model's first three runs alone: 2 s against 74 s a corner, the same
  9.632 at tt; the bank fault now runs it instead of the model.

The clean-clone CI run of 0a6d4c4 took 6689 s of CPU and 1176 s of wall time
on 8 cores, with every row, corner, sample, fault and test case kept. The
calibration run itself was not shortened: at tt it took 224 s alone, 228 to
232 s four at a time and 228 to 236 s eight at a time on this machine, so
running fewer benches at once would not pay here, and the transient already
ends 5 ns after its last gain window. In that CI run one calibration run
took 236 to 242 s, against the 240 s budget, which stays in
``signoff/pending``.

The next clean-clone run, of 78d971c (only a printing helper and this note
changed), took 7204 s of CPU, 4 s over the budget: every simulation took 7
to 20% more CPU than in the run of 0a6d4c4 on the same kind of machine
(the calibration 3022 against 2872 s, 244 to 267 s a run). With that spread
the budget is not kept by a margin, and ``ci_cpu_budget`` stands in
``signoff/pending``; the twelve calibration runs are its largest part.

The run after that, of 7404ffe (only the README and the datasheet changed),
took 7812 s of CPU and 1333 s of wall time: the calibration 3749 s (283 to
331 s a run), detpath 779 s, modes 545 s, pdown 286 s. The same benches
thus took 6689, 7204 and 7812 s in three clean-clone runs on the same kind
of machine, and some benches fell while others rose (pdown 297, 379 and
286 s). The circuit and the benches did not change between these runs, so
the spread lies in the machines that ran them, and the budget needs a cut
larger than that spread.
