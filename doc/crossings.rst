=================
Corner crossings
=================

The four corners of the sign-off hold process, supply, temperature and
passives together. The crossings below pull them apart, as the ranges of the
specification allow. Slow and cold is the ss_cold corner itself, so three
crossings remain.

1. Run
======

The figures come from the steps of ``make crossings``, run one at a time with
``signoff sim`` on the files committed as ae45a68, with the input stage and
the bank extracted (capacitance only, equal fingers merged) and the detector,
track-and-hold and comparator as schematics. ``ac``, ``s11``, ``noise``,
``bias`` and ``detpath`` ran at each crossing, and one start-up transient
(``cal``, no mismatch) ran at ff, 1.08 V, 105 C with bcs passives, the
crossing with the least noise-figure margin. The configuration is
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
on typical capacitors and are judged at tt only, so their values at the
crossings are printed but not held. Every other row of the input stage and
bank holds at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14

   * - Figure
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit or budget
   * - Gain at 2.44 GHz (dB)
     - 15.31
     - 15.48
     - 19.75
     - 11 (budget 12 extracted)
   * - S11 over the band (dB)
     - -22.4
     - -23.9
     - -13.5
     - -8 (budget -12)
   * - Noise figure (dB)
     - 4.85
     - 4.84
     - 2.61
     - 6 (budget 5.6 extracted)
   * - Ripple (dB)
     - 0.85
     - 0.77
     - 0.88
     - 3
   * - Rollett K, least over 0.1 to 10 GHz
     - 4.75
     - 4.57
     - 5.38
     - 1
   * - Code with most gain at 2.44 GHz
     - 10
     - 10
     - 3
     -
   * - Centre above 2.44 GHz at code 0 (%)
     - 12.02
     - 11.74
     - 4.39
     - 2.4
   * - Centre below 2.44 GHz at code 15 (%)
     - 3.58
     - 3.69
     - 11.30
     - 2.4
   * - Gate residual v(vbn)/v(rfin)
     - 0.083
     - 0.080
     - 0.091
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
     - -5.2
     - -3.8
     - 3.9
     - +-10
   * - Mirror error, 8 mismatch samples (%)
     - -9.0 to -3.7
     - -7.7 to -2.0
     - -1.1 to 6.9
     - +-10
   * - M1 drain current (mA)
     - 2.05
     - 2.03
     - 2.26
     -

The Rollett K figures come from a run of ``stab`` at the three crossings on
the same files (``make crossings`` has no stability bench).

3. Decision path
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
     - **2.03**
     - **2.35**
     - 4.78
     - 3
   * - One level applied twice, VDET minus VBEST (mV)
     - 0.049
     - 0.015
     - 0.188
     - +-0.2
   * - Comparator keeps 3 mV up, rejects 3 mV down
     - yes, yes
     - yes, yes
     - yes, yes
     -
   * - Hold-node coupling, fall and rise
     - 0.080, 0.076
     - 0.051, 0.051
     - 0.052, 0.051
     - 0.1
   * - Code-0 sample, VBEST minus VDET (mV)
     - 0.058
     - 0.121
     - -0.089
     - +-0.5
   * - Detector settling 30 ns after reset (mV)
     - -0.014
     - 0.004
     - -0.081
     - +-0.1
   * - Detector ripple (mV)
     - 0.017
     - 0.015
     - 0.019
     - 0.1

The decision signal misses its 3 mV budget at both hot crossings with fast
passives, shown in bold. It is lowest at high temperature with low resistor
values. A gain stage with less degeneration and rectifier loads 30% larger
were both run (design note 31): each raised the figure at ff, 1.08 V, 105 C by
less than 0.3 mV and took the level error past 0.2 mV elsewhere, so neither
was kept. The comparator still keeps every 3 mV step up and rejects every
3 mV step down at these crossings, and the start-up transient below keeps
the right code. The miss stands in ``signoff/pending`` with its figures.

4. Start-up at ff, 1.08 V, 105 C with bcs passives
==================================================

The whole circuit calibrated to code 10, the code that ``ac`` finds closest
at this crossing. Its centre is 2.4588 GHz, 0.77% from 2.44 GHz (limit 2%),
and the transient gain after calibration is 15.37 dB (limit 11 dB). The reset
code sat 3.87% away. Calibration took 1015.3 ns from enable (limit 1200 ns),
and the run took 192 s of CPU.
