=================
Corner crossings
=================

The four corners of the sign-off hold process, supply, temperature and
passives together. The crossings below pull them apart, as the ranges of the
specification allow. Slow and cold is the ss_cold corner itself, so three
crossings remain.

1. Run
======

The figures come from the steps of ``make crossings``, run with ``signoff
sim`` on the files of commit e950811, with the input stage and the bank extracted (capacitance
only, equal fingers merged) and the detector, track-and-hold and comparator
as schematics. ``ac``, ``tune``, ``s11``, ``noise``, ``bias``, ``detpath``,
``modes``, ``compress`` and ``pdown`` ran at each crossing, and one start-up
transient (``cal``, no mismatch) ran at ff, 1.08 V, 105 C with bcs passives,
the crossing with the least noise-figure margin. ``stab`` was run on its own
at the three crossings on the same files. The configuration is
``crossings/dulna_crossings.toml``, which CI does not run.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12

   * - Crossing
     - Process, supply, temperature
     - Passives
     - Name in the run
   * - Fast and hot at low supply
     - ff, 1.08 V, 105 C
     - bcs
     - ff_hot_low
   * - Slow and hot with fast passives
     - ss, 1.08 V, 105 C
     - bcs
     - ss_hot_bcs
   * - Fast and cold with slow passives
     - ff, 1.32 V, -40 C
     - wcs
     - ff_cold_wcs

2. Input stage and bank
=======================

The table gives the figures at the code with most gain at 2.44 GHz, as ``ac``
picks it. The tuning rows ``tune_up`` and ``tune_down`` (6% each way) are set
on typical capacitors and are judged at tt only, so they are not listed.
Every row of the input stage and bank holds at every crossing. The noise
figure is 0.7 dB higher than on the input stage before the gain step
(design note 39) and sits 0.04 dB inside its 5.6 dB budget at ff, 1.08 V,
105 C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14

   * - Figure
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit or budget
   * - Gain at 2.44 GHz (dB)
     - 15.38
     - 15.61
     - 20.02
     - 11 (budget 12 extracted)
   * - S11 over the band (dB)
     - -22.6
     - -25.3
     - -13.1
     - -8 (budget -12)
   * - Noise figure (dB)
     - 5.56
     - 5.53
     - 3.00
     - 6 (budget 5.6 extracted)
   * - Ripple (dB)
     - 0.57
     - 1.15
     - 1.03
     - 3
   * - Rollett K, least over 0.1 to 10 GHz
     - 4.75
     - 5.55
     - 4.96
     - 1
   * - Code with most gain at 2.44 GHz
     - 10
     - 9
     - 3
     -
   * - Centre above 2.44 GHz at code 0 (%)
     - 11.25
     - 10.94
     - 4.45
     - 2.4
   * - Centre below 2.44 GHz at code 15 (%)
     - 4.05
     - 4.17
     - 11.25
     - 2.4
   * - Gate residual v(vbn)/v(rfin)
     - 0.064
     - 0.061
     - 0.067
     - 0.12
   * - M1 drain-source voltage (V)
     - 0.166
     - 0.217
     - 0.222
     - 0.15
   * - Reference source VDS (V)
     - 0.519
     - 0.346
     - 0.600
     - 0.18
   * - Mirror error (%)
     - -5.4
     - -3.8
     - 3.8
     - +-10
   * - Mirror error, 8 mismatch samples (%)
     - -6.9 to -1.6
     - -5.6 to 0.1
     - 0.9 to 8.9
     - +-10
   * - M1 drain current (mA)
     - 2.05
     - 2.03
     - 2.26
     -

3. Gain step and power-down
===========================

Every own row of the two modes holds at the three crossings. The power-down
current is printed at ff, 1.08 V, 105 C, where the leakage is largest.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Figure
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit or budget
   * - Gain step, high minus low (dB)
     - 12.74
     - 13.10
     - 12.98
     - 10 to 14
   * - Centre in low gain against high gain (%)
     - 0.31
     - 0.32
     - 0.04
     - 0.5
   * - S11 in low gain (dB)
     - -21.3
     - -22.1
     - -12.3
     - -10
   * - Noise figure in low gain (dB)
     - 16.43
     - 16.53
     - 13.34
     - 18
   * - Rollett K in low gain
     - 46.2
     - 51.7
     - 57.0
     - 1
   * - M1 drain-source voltage in low gain (V)
     - 0.166
     - 0.218
     - 0.222
     - 0.15
   * - Input 1 dB compression, high gain (dBm)
     - -6.1
     - -5.4
     - -6.3
     - printed
   * - Input 1 dB compression, low gain (dBm)
     - 4.8
     - 5.6
     - -1.4
     - -10, and above high gain
   * - Gain error 100 ns after a change to low, to high (dB)
     - 0.09, 0.10
     - 0.11, 0.13
     - 0.12, 0.12
     - 0.5
   * - iref move after a change to low, to high (mV)
     - 18.1, 16.7
     - 21.0, 21.1
     - 19.9, 19.0
     - 30
   * - Gain error 1 us after pd falls (dB)
     - 0.050
     - 0.061
     - 0.047
     - 0.5
   * - Power-down current: done low, after a calibration, under override (uA)
     - 2.22, 2.65, 2.36
     - 0.16, 0.19, 0.16
     - 0.04, 0.06, 0.04
     - 5
   * - Front end after done (uA)
     - 3.93
     - 2.30
     - 2.97
     - 20

4. Decision path
================

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10

   * - Figure
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit
   * - Decision signal, 63 against 60 mV of tank amplitude (mV)
     - **1.98**
     - **2.30**
     - 4.70
     - 3
   * - One level applied twice, VDET minus VBEST (mV)
     - 0.010
     - 0.016
     - 0.147
     - +-0.2
   * - Comparator keeps 3 mV up, rejects 3 mV down
     - yes, yes
     - yes, yes
     - yes, yes
     -
   * - Hold-node coupling, fall and rise
     - 0.075, 0.072
     - 0.051, 0.050
     - 0.052, 0.051
     - 0.1
   * - Code-0 sample, VBEST minus VDET (mV)
     - 0.391
     - 0.148
     - 0.123
     - +-0.5
   * - Detector settling 30 ns after reset (mV)
     - -0.029
     - -0.022
     - -0.085
     - +-0.1
   * - Detector ripple (mV)
     - 0.017
     - 0.015
     - 0.020
     - 0.1

The decision signal misses its 3 mV budget at both hot crossings with fast
passives, shown in bold. It is lowest at high temperature with low resistor
values. A gain stage with less degeneration and rectifier loads 30% larger
were both run (design note 31): each raised the figure at ff, 1.08 V, 105 C by
less than 0.3 mV and took the level error past 0.2 mV elsewhere, so neither
was kept. The comparator still keeps every 3 mV step up and rejects every
3 mV step down at these crossings. The miss stands in ``signoff/pending``
with its figures.

5. Start-up at ff, 1.08 V, 105 C with bcs passives
==================================================

The whole circuit calibrated to code 9, one code below code 10, which ``ac``
finds with most gain at this crossing. Its centre is 2.4700 GHz, 1.23% from
2.44 GHz (limit 2%), and the transient gain after calibration is 15.44 dB
(limit 11 dB). The reset code sat 3.28% away. Calibration took 1155.3 ns from
enable (limit 1200 ns), and the run took 278 s of CPU. The same calibration
started with ``gain_low_req`` high also kept code 9, and ran in low gain
afterwards (2.33 dB of transient gain). Before the gain step the crossing
kept code 10 (0.77%). With the decision signal at 1.98 mV, under its 3 mV
budget, the neighbouring code can win here, which the 2% limit still allows.
