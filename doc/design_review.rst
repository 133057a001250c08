=============
Design review
=============

The architecture was reviewed before any circuit work by reviewers who had
only the requirements and the architecture. A second reading of the
architecture against the requirements added cases 7 and 8. The table below
keeps each fault that was shown with a failing case, the fix taken and the
test or run that covers it. Severity is serious where a binding row would be
missed, minor where only margin is lost.

1. Findings
===========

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
       0.4 um long so that M1's lower VDS costs about 10% of current, M2 is
       short, and the ratio is set to 33 at tt. A wide-swing mirror was not
       taken because the two stacked diodes are the design's technique.
     - ``bias`` bench at every corner: V(iref), the reference source's VDS,
       M1's VDS and the mirror error as the project's rows ``ref_headroom``,
       ``m1_vds`` and ``mirror_error``.
   * - 2
     - The choke's 15.3 ohm drops 23 mV at 1.5 mA and cuts M1's current by
       about 25% if left uncancelled.
     - serious
     - An rppd of 33 x 15.3 ohm (506 ohm) sits in M3's source.
     - ``bias`` bench mirror error at every corner, ``ac`` gain at ss_hot.
   * - 3
     - The gain budget at its own floors (17 mS, 240 ohm, no gate residual)
       gave 10.5 to 10.9 dB at ss_hot.
     - serious
     - Floors of 20 mS and 250 ohm with the gate residual counted, 12.2 dB
       at the floors. The first cut reaches only 15.8 mS at ss_hot, under
       that floor, and still gives 13.0 dB there (design note 9).
     - ``ac`` and ``noise`` at ss_hot print gm beside gain and noise figure.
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
       every corner and with 8 mismatch samples. The phases in ``detpath``
       are typed in from the logic's timing, not taken from the logic itself,
       which ``cal`` runs.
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
     - ``ac`` prints the centre at codes 0 and 15 at every corner.
   * - 7
     - The binding rows are simulated on the schematic core. Once the core
       is drawn its estimated wire loads go away, and no bench includes the
       extracted netlist, so wiring that costs 0.5 dB at ss_hot would pass
       unseen.
     - serious
     - Not built yet. The wire-load estimates stay in the schematic until
       the drawn core exists. The drawn dulna_input and dulna_bank must then
       be extracted first in CI, and their netlists must replace the
       schematic in every ac, s11, noise, stab, power and cal run, with the
       source of each figure printed.
     - Listed in ``signoff/pending`` as ``extracted_core``.
   * - 8
     - No row holds the bank's tuning range. A bank that tunes only +-3%
       still passes fc_error, gain and ripple at every corner.
     - serious
     - ``ac`` prints the centre at codes 0 and 15, and the project's rows
       ``tune_up`` and ``tune_down`` require at least 6% on each side at
       every corner (schematic bank until the drawn one exists).
     - ``ac`` at every corner, rows ``tune_up`` and ``tune_down``.
