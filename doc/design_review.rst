=============
Design review
=============

The architecture was reviewed before any circuit work by reviewers who had
only the requirements and the architecture (findings 1 to 6). The first
circuit was then reviewed from its netlists, benches and logic, from a
calibration transient at tt and from runs at three crossings, and the updated
architecture was read against it (findings 7 to 16). A reading of the
architecture against the requirements inside the project added two cases of
its own (P1 and P2). The gain step and power-down modes were then reviewed
from a clean-clone run of the signed-off design, from runs of its extracted
core and from a reading of the modes' plan against the landed cells
(findings 17 to 23). The plan for the high-gain noise, the simulation cost
and the drawn macro was then read against the landed cells (findings 24 to
28). The tables below keep each fault that was shown with a
failing case, the fix taken and the test or run that covers it. Severity is
serious where a binding row would be missed, minor where only margin is lost,
and wrong where a run showed that the case does not occur.

1. Architecture review
======================

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Two short-channel diodes in the bias stack need 1.1 to 1.27 V at
       ss_cold (1.08 V, -40 C), so the reference source drops out and M1's
       current collapses.
     - serious
     - M4 is a long-channel device in weak inversion (4 um), M1 and M3 are
       0.3 um long so that M1's lower VDS costs about 14% of current (a
       finger ratio of 50 gives about 43), and M2 is short. A wide-swing
       mirror was not taken because the two stacked diodes are the design's
       technique.
     - ``bias`` bench at every corner: V(iref), the reference source's VDS,
       M1's VDS and the mirror error as the project's rows ``ref_headroom``,
       ``m1_vds`` and ``mirror_error``.
   * - 2
     - The choke's 15.3 ohm drops 23 mV at 1.5 mA and cuts M1's current by
       about 25% if left uncancelled.
     - serious
     - An rppd of about 43 x 15.3 ohm sits in M3's source.
     - ``bias`` bench mirror error at every corner, ``ac`` gain at ss_hot.
   * - 3
     - The gain budget at its own floors (17 mS, 240 ohm, no gate residual)
       gave 10.5 to 10.9 dB at ss_hot.
     - serious
     - Floors of 20 mS and 250 ohm with the gate residual counted, 12.2 dB
       at the floors. The first cut reached only 15.8 mS at ss_hot (design
       note 9), and the current was raised (finding 7).
     - ``y21`` row of the input stage's own configuration (20 to 40 mS) at
       every corner; ``ac`` gain and ``noise`` at every corner.
   * - 4
     - The calibration slot gave the detector 20 ns to settle, took VBEST
       40 ns after reset while VDET was compared at 20 ns, and ended track
       on the edge that started the next reset. The compare path reached
       1.9 to 2.2 mV of error against a decision signal of 1.3 to 1.7 mV, so
       a code 2.2 to 2.7% away was kept.
     - serious
     - Six half-cycle phases a code on both clock edges (reset 10 ns,
       settle 30 ns, strobe 10 ns, track 10 ns), a kit delay cell on code
       and reset for break-before-make, a detector path with gain so that
       the decision signal is at least 3 mV, and a compare-path error of at
       most 1 mV.
     - ``detpath`` transient of detector, track-and-hold and comparator
       with the logic's phase timing at every corner (one level applied
       twice, row ``same_level``; two levels 3 mV apart in both orders, rows
       ``decision_up`` and ``decision_down``; rows ``decision_signal``,
       ``detector_settling`` and ``detector_ripple``), and ``cal`` fc_error at
       every corner and with 8 mismatch samples.
   * - 5
     - The CPU time of the calibration run was never measured, and twelve
       runs at 6 minutes each would take CI past its time.
     - serious
     - One calibration run must take at most 4 minutes on one thread. M1
       and M2 are single kit instances with fingers, and the transient ends
       50 ns after done.
     - ``cal`` prints its CPU seconds (``cal.cpu_s``), and CI prints the
       wall time of each ``signoff run``.
   * - 6
     - 15 steps of 46 fF around code 7.5 give +9.2/-7.2%, and the switches'
       off-capacitance takes the low side to about -6%.
     - minor
     - LSB MIM of 55 fF for a step of about 47 fF, range stated with the
       off-capacitance included, reset code 7 near 2.44 GHz.
     - ``tune`` prints the centre at codes 0 and 15 at every corner.

2. Review of the first circuit
==============================

The findings below come from runs of the first circuit (7 to 9) and from the
reading of the updated architecture (10 to 16).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 7
     - The noise figure reached 5.96 dB at ff, 1.08 V, 105 C with bcs
       passives and 5.87 dB at ss, 1.08 V, 105 C with bcs passives (gm near
       15 mS), on the schematic, with the drawn core's parasitics still to
       come.
     - serious
     - M1's current raised to about 2.1 mA at tt by a finger ratio of 50 to
       1 (about 43 in current), M1 at 4 um fingers and 0.3 um, M2 wider,
       M4 wider and longer, and the replica resistor resized.
     - ``noise``, ``s11`` and ``bias`` at every corner on the extracted core;
       ``make crossings``, recorded in ``doc/crossings.rst``.
   * - 8
     - While held, VBEST followed about 28% of VDET's movement through the
       comparator preamp's input pair, so a 2.4 mV step between the best
       code and its neighbour arrived as 1.7 mV.
     - serious
     - The hold capacitor is 4 pF instead of 0.5 pF, and the comparator's
       input pair runs in weak inversion (512 um at 0.5 um) with 1 kohm of
       source degeneration, so less of its gate charge follows VDET.
     - ``detpath`` rows ``hold_coupling_fall`` and ``hold_coupling_rise``
       at every corner.
   * - 9
     - After idle the held level of code 0 came out 10.9 mV above VDET at
       ss_cold, because track lasted one 10 ns phase while the hold node
       started from a stale level.
     - serious
     - ``track`` stays high through the whole code-0 slot in ``dulna_cal``.
     - ``detpath`` row ``code0_sample`` at every corner; the RTL testbench
       checks the track timing of every half cycle.
   * - 10
     - ``ac`` and ``noise`` read M1's gm through a device probe, which is an
       ngspice error on an extracted netlist, whose devices are renumbered.
     - serious
     - No bench that runs on a drawn cell reads a device probe. The input
       stage's transconductance is the short-circuit y21 at 2.44 GHz of
       ``dulna_input`` alone.
     - ``y21`` bench and row in the input stage's own configuration; ``ac``
       and ``noise`` run on the extracted core in CI.
   * - 11
     - The drawn cells' configurations of kind analog would fail the lock
       check, because no locked limits file of that kind exists.
     - wrong
     - None needed. ``signoff run signoff/dulna_bank.toml --only lock`` and
       the same on ``signoff/dulna_input.toml`` pass the lock check and
       note that the configuration's limits are its own.
     - The lock check in every CI run of both configurations.
   * - 12
     - A model that drives the tank with gm times the pin voltage misses the
       transistors by more than 1 dB, because the gate residual and the
       cascode node are left out, and fitting the tank to the LNA's own gain
       would compare the model with its own data.
     - serious
     - The model takes the input stage's complex y-parameters and the
       bank's R, L and C per code from block runs, and is compared with the
       whole LNA's gain, which its fit never sees.
     - Not built yet: the ``model`` bench and its row stand in
       ``signoff/pending``.
   * - 13
     - The gate decoupling is about 10 Cgs, not 20. 20 Cgs would need about
       15 pF a gate, more than one MIM of the kit's largest size.
     - minor
     - CG1 is 8.2 pF and CG2 5.5 pF, each about 11 times its device's Cgs,
       and the gate residual is counted in the gain budget.
     - ``ac`` prints ``vbn_residual`` and ``iref_residual`` at the
       calibrated code; row ``gate_residual`` at every corner.
   * - 14
     - The tuning range was centred on tt, so at ff_cold code 15 sat only
       2.87% below 2.44 GHz, and the drawn cells replace the estimated tank
       wiring.
     - minor
     - The fixed MIM is trimmed on the extracted bank so that the range is
       centred on the capacitor corners.
     - Rows ``tune_up_margin`` and ``tune_down_margin`` (two codes, 2.4%)
       at every corner on the extracted core; rows ``tune_up`` and
       ``tune_down`` (6%) at tt; ``make crossings``.
   * - 15
     - Raising the current through the mirror ratio alone raises M2's VGS
       but not M4's, so M1's VDS falls to 0.12 to 0.14 V at ff, 1.08 V,
       105 C, and the replica resistor raises V(iref) toward 0.90 V at
       ss_cold.
     - minor
     - M2 is 320 um wide and M4 480 um at 4 um, so M1 keeps 0.15 V or more
       and V(iref) stays under 0.90 V.
     - ``bias`` rows ``m1_vds`` and ``ref_headroom`` at every corner;
       ``make crossings``.
   * - 16
     - ``detpath`` drove the blocks with typed phases and a copy of M3, so
       a change to the logic or the bias was not what its rows judged.
     - minor
     - ``detpath`` runs ``dulna_cal`` through the same d_cosim include as
       ``cal`` and takes vbn from ``dulna_input`` itself.
     - ``detpath`` rows at every corner.

3. Cases added in the project
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The binding rows were simulated on the schematic core, so wiring that
       costs 0.5 dB at ss_hot would pass unseen once the core is drawn.
     - serious
     - Both drawn cells have their layout keys, so every bench of the
       whole circuit simulates their netlists extracted with capacitance.
       The cells' own configurations extract wire resistance too.
     - Every row of ``signoff/dulna.toml`` at every corner.
   * - P2
     - No row held the bank's tuning range. A bank that tunes only +-3%
       still passes fc_error, gain and ripple at every corner.
     - serious
     - ``tune`` prints the centre at codes 0 and 15. Rows ``tune_up`` and
       ``tune_down`` require 6% on each side at tt, where the range is set
       on typical capacitors, and ``tune_up_margin`` and
       ``tune_down_margin`` two codes at every corner.
     - ``tune`` at every corner.

4. Gain step and power-down review
==================================

Findings 17 to 21 come from the reading of the plan, 22 and 23 from the
runs. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 17
     - Power-down leaves the comparator's own bias on. Its reference leg
       (XPBR with 320 kohm of rppd from vdd) and its two 16 uA tails draw
       about 34 uA with no tie to iref or vbn, seven times the 5 uA budget,
       and pulling pbias to vdd alone still leaves about 3.5 uA in the
       rppd.
     - serious
     - ``pd`` opens the reference leg with a series NMOS under the rppd and
       pulls pbias to vdd. The tails have their own switches from vdd,
       driven by the detector's ``asleep``.
     - ``pdown`` rows ``pd_current_reset``, ``pd_current_after_cal`` and
       ``pd_current_override`` (5 uA) at every corner; printed at the ff,
       1.08 V, 105 C crossing by ``make crossings``.
   * - 18
     - The low-gain noise budget left out the partition noise of the
       steering: the on quarter of the tank group and the dump group share
       M2's channel noise, which adds 12 to 18 to F, so a 14 dB budget
       fails hot.
     - serious
     - Low-gain noise figure budget of 18 dB at every corner, with the
       partition term counted.
     - ``noise`` row ``nf_low`` at every corner.
   * - 19
     - A gain-mode change swaps about 4 pF of group MIM through the 50 uA
       reference. A MIM discharged while its group is off pulls iref down
       by 0.25 to 0.35 V when it is connected, so M1 leaves saturation and
       the gain takes about 150 ns to come back within 0.5 dB.
     - serious
     - Every MIM stays on iref. Each switched group's gate is the output of
       an inverter supplied from iref (160 um PMOS, 16 um NMOS), so a
       change moves only the gate charge of one 240 um group, and the
       group MIMs take CG2 from 5.5 to 8.2 pF.
     - ``modes`` rows ``mode_to_low``, ``mode_to_high`` (0.5 dB after
       100 ns) and ``mode_iref_low``, ``mode_iref_high`` (30 mV) at every
       corner.
   * - 20
     - A calibration can start on a moving bias. With ``gain_low_req`` high
       at ``enable``, high gain was forced on the edge that applies code 0,
       so code 0 was sampled during the bias sag. With ``enable`` while
       ``pd`` is high or waking, VDET rises with no follower tail. Either
       case keeps a wrong code.
     - serious
     - ``dulna_cal`` forces high gain from the synchronised ``enable`` and
       waits 7 cycles before code 0, ignores ``enable`` while ``pd`` is high
       and for 75 cycles after, and aborts a scan on ``pd``.
     - RTL testbench and ``logic`` bench cases (request at enable, request
       under override, enable during pd and during the wake, pd mid-scan,
       reset mid-request); a whole-circuit calibration at tt started with
       ``gain_low_req`` high (``make cal GAIN_REQ=1``, outside CI, recorded
       in the README).
   * - 21
     - A series switch in the reference path would take the V(iref) margin
       at ss_cold, where the reference source keeps only 0.18 V.
     - serious
     - No series element in the reference path. In power-down the iref
       pull-down takes the reference current, which the chip switches off
       with the LNA.
     - ``bias`` rows ``ref_headroom`` and ``mirror_error`` at every corner.
   * - 22
     - The calibration front end stayed on after ``done``: the rectifier
       (50 uA), the follower's tail (200 uA, steered to vdd) and the
       comparator's preamp (34 uA), about 0.34 mW at tt.
     - minor
     - The detector's sleep switches every tail off, the rectifier's under
       its replica resistor, and the comparator's preamp sleeps with it.
       Waking falls in the 7-cycle settle phase before code 0, which also
       absorbs the small kick that the tails give vbn.
     - ``pdown`` row ``front_end_idle`` (20 uA) and ``detloop`` row
       ``detector_startup`` (within the settle phase) at every corner.
   * - 23
     - ``make sim CORNER=ss VDD=1.08 TEMP=105`` stopped with exit 2 on row
       ``tune_up``, which holds at tt alone but was judged at the forced
       corner.
     - minor
     - The tuning figures come from a bench of their own, ``tune``, which
       ``make sim`` does not run.
     - The test of ``make sim`` at ss_hot expects exit 0, and a planted
       miss a non-zero exit.

5. High-gain noise, simulation cost and macro review
=====================================================

Findings 24 to 28 come from a reading of the plan's sections on the drawn
macro, the high-gain noise and the simulation cost, after a clean-clone run
of the landed modes. Only finding 25 is built so far; the other four wait
for the work that they guard and stand in ``signoff/pending``. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 24
     - ``dulna_analog`` holds the choke, the coil and estimated wire
       capacitors and has no tank port, so a drawn macro standing in for it
       would fail LVS on the ideal elements and leave the benches without
       their coils.
     - serious
     - Not built yet (pending ``macro_cell``): the drawn macro is a cell of
       its own, ``dulna_macro``, with tank as a pin and no ideal element,
       held by ``dulna_analog`` beside the choke and coil models.
     - LVS in the macro's configuration; the calibration at tt on its
       extraction.
   * - 25
     - CI's CPU time, 149 to 180 minutes on 8 cores, was spent before the
       decision path is extracted; one calibration run took 245 to 326 s
       against 240 s.
     - serious
     - Known-answer tests of measurements run on stand-in circuits with
       behavioural standard cells; the ``modes``, ``detpath`` and
       ``pdown`` transients were cut to what their rows read (design note
       43). Every row, corner, sample, fault and test case stays.
     - CI prints the CPU time of each bench, fault and step, largest first,
       and the total (``scripts/cpu_report.tcl``, with known-answer and
       garbled-input tests); the README gives the table of the last
       clean-clone run; ``cal`` prints each run's CPU time.
   * - 26
     - The switched groups' gate MIMs, about 4 pF each, swing by V(iref)
       on a mode change; from a small replica they take about 600 ns to
       recharge, against the 100 ns mode row.
     - serious
     - Not built yet (pending ``gate_mim_replica``): the replica delivers
       the charge within 60 ns, holds the gate within 5 mV of V(iref), is
       counted in the power budget and is off in power-down.
     - ``modes`` at every corner and crossing; the calibration at tt with
       ``gain_low_req`` high; the logic bench.
   * - 27
     - A smaller dump group either breaks the gain step or takes M1's VDS
       at ff, 1.08 V, 105 C in low gain from 0.166 V to about 0.09 V.
     - serious
     - Not built yet (pending ``dump_group_width``): a smaller dump group
       keeps three times the always-on width, judged on M1's VDS in both
       modes and on the step.
     - ``bias`` M1 VDS in both modes and ``ac`` gain step at every corner;
       ``make crossings``.
   * - 28
     - The extracted centre match rests on about 56 fF between the cascode
       node and the tank strap; halving it leaves about 0.57% of centre
       shift at ss_hot against 0.5%.
     - serious
     - Not built yet (pending ``centre_match_coupling``): a change to the
       cascode node keeps that coupling or brings back the switched trim
       MIM, and the centre row is read at ss_hot after each redraw.
     - ``ac`` centre shift at every corner; ``make crossings``.
