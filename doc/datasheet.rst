=====================================
dulna 2.44 GHz low-noise amplifier
=====================================

1. Description
==============

dulna is a 2.44 GHz cascoded common-gate low-noise amplifier for the 2.4 GHz
receiver of a wireless microcontroller, delivered as hard IP on IHP SG13G2
with sg13_lv devices, rppd resistors and cap_cmim capacitors. It runs from
1.2 V (1.08 to 1.32 V) over -40 to 105 C and gives 16.5 to 19.3 dB of voltage
gain from its input pin into a mixer's input pair over the four sign-off
corners (extracted view, section 4). A low-gain mode takes about 13 dB off
for strong inputs. In power-down the core draws at most 0.18 uA at the four
sign-off corners (CI run on 220793a) and up to 2.65 uA at ff, 1.08 V, 105 C,
where fast devices leak most (crossings run on e950811), both on the
extracted view (section 5).

The input device's source takes the RF signal and returns to ground through
a 10 nH lumped choke, which resonates the input capacitance at 2.44 GHz, so
the input matches 50 ohm through 1/gm. A cascode drives an LC tank with a
2 nH coil. Both gates are biased by a cascode current mirror, two stacked
diode-connected devices fed by a 50 uA reference current, and MIM capacitors
hold those gates at AC ground. An rppd replica of the choke's resistance
under the lower diode keeps the mirror ratio exact at DC.

The cascode is split into three groups of equal fingers: a quarter of the
width always drives the tank, three quarters drive it in high gain, and a
dump group of the same width takes their current to vdd in low gain. The
on-width, and with it the input match, the cascode node and M1's bias, is
the same in both modes, so a quarter of the signal current reaches the tank
in low gain.

A 4-bit binary MIM bank on the tank is centred at start-up. While a -25 dBm
tone at 2.44 GHz reaches the input, the calibration logic steps through all
16 codes in high gain. An envelope detector, a track-and-hold and a
StrongARM comparator keep the code with the largest envelope, and the logic
applies it and freezes. One calibration serves both gain modes. An override
code can replace the result at any time.

The figure below shows the blocks. The choke and the coil are lumped models
outside the drawn core.

.. code-block:: text

                     VDD ──┬────────────────┐
                   coil 2 nH, Q 12          │ IREF 50 uA
                           │                │
   RF 50 ohm ─Cc── RFIN ── M1 ── M2 ────────┼── TANK ──┬── dulna_bank (4-bit MIM)
                    │      │     │          │          ├── Cout 1 pF ── OUT
                  choke   CG1   CG2     M4 diode       └── dulna_detector ── VDET
                10 nH, Q 10│    │       M3 diode              │
                    │      └────┴── bias mirror               ├── dulna_th ── VBEST
                   VSS                                        └── dulna_comparator ── ABOVE
        CLK, ENABLE, OVERRIDE_EN, OVERRIDE_CODE,
        GAIN_LOW_REQ, PD ──► dulna_cal ──► CODE, DET_RESET, TRACK, STROBE, DONE, GAIN_LOW

2. Pins
=======

The analog core (``dulna_analog``) has the pins below. The drawn part of it
is the input stage (``dulna_input``) and the tuning bank (``dulna_bank``).

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Type
     - Function
   * - rfin
     - RF in
     - Input, AC-coupled from the 50 ohm port. The choke returns it to vss.
   * - out
     - RF out
     - Output through the 1 pF coupling MIM, into the mixer's input pair
   * - iref
     - bias in
     - 50 uA reference current, sunk by the core from a PMOS source
   * - code3 to code0
     - digital in
     - Bank code from the logic (code 0 is the highest frequency)
   * - det_reset
     - digital in
     - Detector reset. Held high for 35 ns or more, it puts the detector to sleep
   * - track
     - digital in
     - Track-and-hold follows VDET while high
   * - strobe
     - digital in
     - Comparator clock
   * - above
     - digital out
     - Comparator result, high when VDET exceeds VBEST
   * - gain_low
     - digital in
     - Low gain while high (from dulna_cal)
   * - pd
     - digital in
     - Power-down while high. iref is pulled to vss and takes the reference
       current, which the chip switches off with the LNA
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The calibration logic (``dulna_cal``, synthesisable SystemVerilog) has the
pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 54

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz clock. Both edges are used
   * - rst_n
     - in
     - Asynchronous reset, active low. Leaves code 7 applied
   * - enable
     - in
     - A rising edge starts one calibration. Dropped during the scan, it aborts
   * - override_en
     - in
     - Applies override_code at once and stops the loop
   * - override_code[3:0]
     - in
     - Code applied while override_en is high
   * - above
     - in
     - From the comparator
   * - gain_low_req
     - in
     - Request for low gain. Synchronised, and overruled during a calibration
   * - pd
     - in
     - Power-down. Aborts a calibration and holds off enable until 75 cycles
       after it falls
   * - code[3:0], det_reset, track, strobe
     - out
     - To the analog core
   * - gain_low
     - out
     - To the analog core. Follows gain_low_req except under reset and during
       a calibration
   * - done
     - out
     - High once the calibrated code is applied

3. Operating conditions
=======================

The circuit is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current into iref, no tolerance characterised
     -
     - 50
     -
     - uA
   * - Calibration tone at 2.44 GHz, available from 50 ohm
     -
     - -25
     -
     - dBm
   * - Clock
     -
     - 50
     -
     - MHz
   * - Input choke, lumped (Q 10 at 2.44 GHz)
     -
     - 10
     -
     - nH
   * - Tank coil, lumped (Q 12 at 2.44 GHz)
     -
     - 2
     -
     - nH

Every figure in this datasheet is taken with a 50 uA reference: M1 carries
43 times the reference, so a lower reference raises the noise figure, most
at fast, hot corners, where it already reaches 5.56 dB against the 6 dB
limit at ff, 1.08 V, 105 C with bcs passives (extracted input stage and
bank, crossings run on commit e950811), and the reference must therefore be
50 uA.

The process corners of the sign-off are tt (1.2 V, 27 C), ss_hot (1.08 V,
105 C, wcs passives), ss_cold (1.08 V, -40 C, wcs passives) and ff_cold
(1.32 V, -40 C, bcs passives).

4. Electrical characteristics
=============================

The table gives the least, typical (tt) and greatest value of each figure
over the four corners. The extracted view simulates the input stage and the
bank from their layout (Magic extraction with capacitance only), with the
detector, track-and-hold and comparator as schematics. The schematic view
simulates every block from its schematic with junction areas and estimated
wire loads, and the drawn cells lose the wiring that their layout adds,
which is why the schematic tank sits higher in frequency. The model rows
compare the real-number model with the extracted transistors. The extracted
and model figures come from the ``signoff run`` of the clean-clone CI on
commit 220793a, the schematic figures from ``signoff sim --schematic`` of
ac, s11, noise, stab, power, bias, compress, modes and pdown on the same
circuit (commit 1ab2189). The table is generated by
``doc/datasheet_tables.tcl`` from the two runs' ``values.csv``. Every
figure is taken in high gain.

.. include:: datasheet_figures.rst

The noise figure comes from .noise with the bank static and the source
resistor's noise taken at 290 K. ngspice has no periodic noise analysis, so
the calibration circuits' own switching noise is not in it. Supply power is
specified at tt with the calibration idle, and the tuning range at tt. The
transient gain and the centre error come from one start-up calibration of the
whole circuit with the logic in d_cosim. Eight fixed-seed mismatch samples at
tt give the spread of the centre error, which is listed in the README.

5. Gain modes and power-down
============================

gain_low selects the mode. In high gain the whole tank group of the cascode
is on. In low gain its switched three quarters are off and the dump group
carries their current to vdd, so the gain falls by 12.9 to 13.2 dB (ac,
extracted view, CI run on 220793a) while the
input match, the noise of the input device and the centre of each code stay
nearly where they are. Each switched group's gate is driven from iref by an
inverter supplied from iref, so a change moves only the gate charge of one
group, and iref moves by 19 to 23 mV (modes, same run). The calibration runs in high gain
whatever gain_low_req asks, and its code serves both modes.

pd pulls iref and vbn to vss, which stops the input stage, the mirror and
every tail fed from vbn, and opens the comparator's own reference leg. The
bank keeps its code, and the logic keeps its state. On waking, the 50 uA
reference recharges the gate capacitors of the mirror (about 12 pC), and
the gain is back within 0.1 dB 1 us after pd falls (modes, same run). The logic ignores
enable until 75 cycles (1.5 us) after pd falls, so a calibration never
starts on a waking bias.

Once done is high, or whenever det_reset is held high, the detector's tails
and the comparator's preamp are off, and the calibration front end draws
2.4 to 3.4 uA (pdown, same run).

The table gives the least, typical (tt) and greatest value of each figure of
the two modes and of power-down over the four corners, from the same runs as
section 4. The low-gain figures are taken at the code that the calibration
finds in high gain. The power-down current is what dulna_analog draws from
vdd, the reference current not included. The power-down rows cover the four
sign-off corners only. At fast, hot corners the leakage of the devices
raises the current to a few microamps: 2.22 uA with done low, 2.65 uA after
a calibration and 2.36 uA under override at ff, 1.08 V, 105 C with bcs
passives (crossings run on commit e950811, extracted input stage and bank),
within the project's own 5 uA row.

.. include:: datasheet_modes.rst

The input 1 dB compression is measured with a 2.44 GHz tone from the 50 ohm
source, stepped in available power, as the gain from the source to the
mixer gate over whole cycles against the small-signal step. In high gain the
mixer's input pair compresses first. The mode-change and wake-up errors are
transients of the core with its pins driven through kit buffers.

6. Calibration timing
=====================

The logic forces high gain from the synchronised enable and waits a settle
phase of seven cycles with det_reset low, in which the detector and the
comparator wake up and the bias recovers from any mode change. It then steps
through the codes on both clock edges. Each code takes three clock cycles. The table lists
the six half cycles of one code slot.

.. list-table::
   :header-rows: 1
   :widths: 14 20 56

   * - Half cycle
     - Signal
     - Action
   * - 1
     - det_reset high
     - Code k applied to the bank
   * - 2 to 4
     -
     - Detector settles (30 ns)
   * - 5
     - strobe high
     - Comparator decides VDET against VBEST
   * - 6
     - track high if kept
     - VBEST takes the new level

Code 0 is always kept, and track stays high through its whole slot, because
the held level starts from a stale value after idle. The whole sequence has
the phases below, counted in clock cycles from the rising edge of enable.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Phase
     - Cycles
     - Time (ns)
   * - Synchroniser and start
     - 3
     - 60
   * - Settle phase, high gain, det_reset low
     - 7
     - 140
   * - Codes 0 to 15, three cycles each
     - 48
     - 960
   * - Calibrated code applied, done high
     - 58 in all
     - 1160

The whole-circuit transient gives 1155.3 ns from the enable edge to done at
every corner (cal, extracted view, CI run on 220793a). After done the strobe
stops, gain_low follows gain_low_req again and the front end sleeps. A
calibration started with gain_low_req high keeps the same code as a plain
one (code 6 at tt, ``make cal GAIN_REQ=1``, extracted view, run outside CI
on commit 1ab2189). With override_en high the bank takes override_code
within one gate delay and the loop stays idle. Reset applies code 7 in high
gain.

7. Power
========

The core draws 2.69 mW at tt in high gain and 2.61 mW in low gain with the
calibration idle (power, extracted view, CI run on 220793a), about 2.2 mA
from 1.2 V with the bench's reference source and the logic's buffers. M1
carries 43 times the 50 uA reference (2.14 mA) in both modes. The detector's
tails and the comparator's preamp sleep when the calibration is idle, and
wake in the settle phase of the next calibration. The reference current
source and the mixer's input pair are outside the core.

8. Layout
=========

The drawn core is two cells. Each was drawn by a Magic Tcl script that
places the kit's own devices and paints the wiring at typed coordinates.
Signoff's own configurations of the two cells run the kit's DRC, LVS with
netgen and extraction. The areas below are signoff's figures from the CI run
on 220793a, and the wiring is the sum of Magic's extracted capacitances.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 30

   * - Cell
     - Area (um2)
     - Wiring on ports (fF)
     - Contents
   * - dulna_input
     - 18,455
     - 1,055
     - M1, M2 as tank and dump groups, M3, M4, choke-drop replica, gain
       switches and drivers, power-down pull-downs, CG1 8.2 pF, CG2 8.2 pF
       with a 2.9 pF gate-oxide decap under it, substrate ring
   * - dulna_bank
     - 6,486
     - 199
     - Fixed and four binary MIMs, NMOS switches, rppd bias, local inverters

.. image:: plots/dulna_input_layout.png
   :width: 60%

.. image:: plots/dulna_bank_layout.png
   :width: 60%

9. Real-number model
====================

``model/dulna.sv`` (module ``dulna_model``) is a real-number SystemVerilog
model of the LNA for the chip's simulations. It steps at a fixed 25 ps and
contains the calibration logic ``rtl/dulna_cal.sv`` unchanged. Its linear
parts (source, coupling MIM, input pin with the choke, tank with its coil)
form one state-space system per code, which is discretised exactly at start
of simulation, so the 25 ps step moves no resonance. The input stage draws
i = gm v + g2 v^2 + g3 v^3 from the pin into the tank, with gm complex from
y21. In low gain the stage takes its own fitted y-parameters, square and
cube, and its output admittance joins the tank. In power-down the stage has
no transconductance. The detector, track-and-hold and comparator are an
envelope with a first-order settling time, a held level and an offset.

The parameters are fitted at each corner from runs of the blocks alone, never
from the whole LNA's gain. ``make model`` simulates, through the same netlists
as the sign-off, the input stage alone for its y-parameters in each gain
mode, the bank with
the coil alone at every code, the other tank loads, a two-tone transient of
the input stage and the detector alone. It then runs the model's own
calibration and compares its gain at 2.44 GHz with the whole transistor LNA.
At tt with the default supply and temperature it also rewrites
``model/dulna_params.svh``, the fitted values that the model includes.

The model has the ports below. rf_source must be updated every 25 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 12 52

   * - Port or parameter
     - Type
     - Function
   * - rf_source
     - real in
     - Open-circuit voltage of the 50 ohm source (V)
   * - out
     - real out
     - Signal at the mixer input (V), without its DC bias
   * - clk, rst_n, enable, override_en, override_code, gain_low_req, pd
     - logic in
     - As the logic's pins
   * - code, done, gain_low
     - logic out
     - As the logic's pins
   * - TANK_SHIFT_PCT
     - parameter
     - Offset of the tank capacitance (%), for tests of the logic
   * - COMPARATOR_OFFSET
     - parameter
     - Comparator input offset (V)

Compile it with ``rtl/dulna_cal.sv`` and the folder of ``dulna_params.svh``
on the include path, in Verilator (``--binary --timing``) or Icarus
(``-g2012``). The model does not contain the detector's wake-up from sleep,
the hold node's coupling to VDET, the comparator's kickback, the settling of
a gain-mode change or the wake-up from power-down, which take effect within
one step.

The table gives the model against the transistors at the four corners, from
the model bench of the CI run on 220793a. Each side calibrates on its own,
the model by its own start-up and the transistors by the most gain at
2.44 GHz, and the low-gain figures are taken at that code.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 14 12 14 14 12

   * - Corner
     - Code, model and transistors
     - High gain, model (dB)
     - High gain, transistors (dB)
     - Difference (dB)
     - Low gain, model (dB)
     - Low gain, transistors (dB)
     - Difference (dB)
   * - tt
     - 6, 6
     - 18.118
     - 18.116
     - 0.002
     - 5.071
     - 5.068
     - 0.003
   * - ss_hot
     - 3, 3
     - 16.471
     - 16.467
     - 0.004
     - 3.363
     - 3.360
     - 0.003
   * - ss_cold
     - 3, 3
     - 19.341
     - 19.341
     - 0.000
     - 6.152
     - 6.150
     - 0.002
   * - ff_cold
     - 11, 11
     - 19.273
     - 19.271
     - 0.002
     - 6.358
     - 6.355
     - 0.003

The model's IIP3 is +4.4 to +6.8 dBm in high gain and +5.0 to +7.2 dBm in
low gain over the four corners (same run).

``make sweep`` records the model's gain at every code from 2.2 to 2.7 GHz in
both gain modes and a two-tone test at 2.43 and 2.45 GHz in
``model/results``, each file naming the generator that made it.

10. Curves
==========

The curves below were drawn by ``doc/plots/plots.tcl`` (``make plots``) from
runs of ``doc/plots/plots.toml`` on the extracted core at tt, with the
circuit of commit 220793a. The temperature curve keeps the tt process and
1.2 V.

.. image:: plots/gain_codes.png

.. image:: plots/gain_modes.png

.. image:: plots/s11_nf.png

.. image:: plots/temperature.png

.. image:: plots/caltrace.png
