# dulna

dulna is a 2.44 GHz cascoded common-gate low-noise amplifier, delivered as
hard IP on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors)
for the 2.4 GHz receiver of a wireless microcontroller. It runs from 1.2 V
(1.08 to 1.32 V) over -40 to 105 C. The input device's source takes the RF
signal and returns to ground through a lumped choke. Its cascode drives an LC
tank whose 4-bit MIM bank is centred at start-up by an envelope detector, a
track-and-hold, a StrongARM comparator and a SystemVerilog state machine that
steps through every code while a -25 dBm tone is applied.

Both gates of the cascode are biased by a cascode current mirror, two stacked
diode-connected devices fed by the reference current, and MIM capacitors hold
those gates at AC ground. An rppd replica of the choke's resistance under the
lower diode keeps the mirror exact at DC.

A low-gain mode for strong inputs steers three quarters of the signal
current from the tank to vdd at the cascode, with the same on-width, so the
gain falls by about 13 dB while the input match and the calibrated centre
stay. A power-down mode takes the bias to vss. The core then draws at most
0.18 uA at the four sign-off corners (CI run on 220793a) and up to 2.65 uA
at ff, 1.08 V, 105 C, where fast devices leak most (crossings run on
e950811), both on the extracted input stage and bank, the reference current
not counted.

## 1. Block diagram

```
                  VDD ──┬─────────────────────┐
                coil 2 nH, Q 12               │ IREF (50 uA, PMOS source outside)
                        │                     │
RF 50 ohm ─Cc── RFIN ── M1 ── M2 tank group ──┼── TANK ──┬── dulna_bank (4-bit MIM, NMOS switches)
                 │      │     M2 dump group ── VDD       ├── Cout 1 pF ── OUT (mixer input pair)
               choke   CG1   CG2         M4 diode        └── dulna_detector ── VDET ──┬── dulna_th ── VBEST
             10 nH, Q 10│     │          M3 diode                                     │         │
                 │      └─────┴── bias mirror ──┘                          dulna_comparator (VDET > VBEST)
                VSS       GAIN_LOW selects the M2 groups, PD pulls IREF and vbn down  │ above
  CLK 50 MHz, ENABLE, OVERRIDE_EN, OVERRIDE_CODE[3:0], GAIN_LOW_REQ, PD               │
                 ──► dulna_cal ◄──────────────────────────────────────────────────────┘
                 ──► CODE[3:0], DET_RESET, TRACK, STROBE, DONE, GAIN_LOW
```

## 2. Results

Every figure below comes from the `signoff run` that `.ci/run` made on a
clean clone of commit 220793a, worst over the four corners of the
specification (tt 1.2 V 27 C, ss_hot 1.08 V 105 C, ss_cold 1.08 V -40 C,
ff_cold 1.32 V -40 C) unless a corner is named. "Extracted" means that the
input stage and the tuning bank were simulated from their layout, extracted
by Magic with capacitance only and with equal fingers merged, while the
detector, track-and-hold and comparator are still schematics with junction
areas and estimated wire loads. Signoff's own table calls every such row "on
the schematic", because part of the circuit is. The cells' own rows use the
extraction with wire resistance. `signoff run` ended SIGNOFF PASS on all
three configurations, and all five planted faults were caught. The
datasheet (`doc/datasheet.rst`) gives the least, typical and greatest value
of each figure for the extracted and schematic views. The specification's
rows are taken in high gain.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz, calibrated code (ac) | at least 11 dB | 16.47 dB | ss_hot | extracted |
| S11, 2.400 to 2.4835 GHz | at most -8 dB (stretch -10 dB) | -14.00 dB | ff_cold | extracted |
| Noise figure at 2.44 GHz, .noise, source at 290 K | at most 6 dB | 5.35 dB | ss_hot | extracted |
| Gain ripple over the band | at most 3 dB | 0.81 dB | tt | extracted |
| Rollett K, 0.1 to 10 GHz, every code | at least 1 | 4.84 | ff_cold | extracted |
| Supply power, calibration idle | at most 6 mW | 2.69 mW | tt | extracted, logic in d_cosim |
| Whole circuit calibrates and amplifies, transient gain | at least 11 dB | 18.14 dB at tt, 16.59 dB | ss_hot | extracted, logic in d_cosim |
| Centre of the calibrated code from 2.44 GHz | at most 2% | 1.07% | ss_hot | extracted, logic in d_cosim |
| Same, 8 mismatch samples | at most 2% | 0.50% | tt | extracted, logic in d_cosim |
| Centre at the reset code from 2.44 GHz (printed only) | none | 4.43% | ss_hot | extracted |
| Calibration time from enable | at most 1200 ns | 1155.3 ns | every corner | extracted, logic in d_cosim |
| Tuning range about 2.44 GHz, codes 0 and 15 | at least +6% and -6% | +7.57%, -7.90% | tt | extracted |
| Model against transistors, gain at 2.44 GHz | at most 1 dB | 0.004 dB | ss_hot | model against extracted |
| Input IP3 (stretch) | at least -10 dBm | +4.39 dBm | ss_cold | model fitted from extracted blocks |
| Logic bench around the model, failed checks | 0 | 0 of 284 | | model and RTL, Verilator |
| Outputs unknown after reset | 0 | 0 | | RTL, Icarus |
| Setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.600 ns, 0.120 ns | | OpenROAD flow, routed |
| Routing violations | 0 | 0 | | OpenROAD flow |
| Input stage short-circuit y21 at 2.44 GHz | 20 to 40 mS (own) | 20.58 mS | ss_hot | extracted with resistance |
| Bank step between codes 7 and 8, with the coil | 0.5 to 1.8% (own) | 1.38 to 1.42% | every corner | extracted with resistance |

The gain step and power-down are the project's own rows, met at every
corner in the same run.

| Row (own) | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Gain step, high minus low, calibrated code | 10 to 14 dB | 12.92 to 13.19 dB | ff_cold, ss_cold | extracted |
| Centre in low gain against high gain | at most 0.5% | 0.32% | ss_hot | extracted |
| S11 in low gain, over the band | at most -10 dB | -12.87 dB | ff_cold | extracted |
| Noise figure in low gain | at most 18 dB | 16.40 dB | ss_hot | extracted |
| Rollett K in low gain, every code | at least 1 | 53.5 | ss_hot | extracted |
| Input 1 dB compression, high gain (printed) | none | -7.3 dBm | ss_cold | extracted |
| Input 1 dB compression, low gain | at least -10 dBm and above high gain | -1.8 dBm, 4.4 dB above high gain | ss_cold, ff_cold | extracted |
| Gain 100 ns after gain_low rises, falls | within 0.5 dB | 0.14 dB, 0.16 dB | ss_cold | extracted |
| iref move after a mode change | at most 30 mV | 22.8 mV | ss_cold | extracted |
| Gain 1 us after pd falls | within 0.5 dB | 0.07 dB | ss_hot | extracted |
| Power-down current, done low, after a calibration, under override | at most 5 uA | 0.15, 0.18, 0.16 uA | ss_hot | extracted, logic in d_cosim |
| Calibration front end once done is high | at most 20 uA | 3.4 uA | ff_cold | extracted, logic in d_cosim |
| M1 drain-source voltage in low gain | at least 0.15 V | 0.220 V | ss_hot | extracted |
| Supply power in high gain, low gain | at most 3.5 mW | 2.69, 2.61 mW | tt | extracted, logic in d_cosim |
| Model against transistors in low gain | at most 1 dB | 0.003 dB | tt | model against extracted |
| Input stage y21 in low gain | 4 to 12.6 mS | 5.13 mS | ss_hot | extracted with resistance |

The project's other rows hold at every corner in the same run. The reference
source keeps 0.197 V across it at ss_cold (at least 0.18 V), M1 keeps
0.219 V of VDS at ss_hot (at least 0.15 V), and M1's current is within 2.6%
of 43 times the reference (at most 10%), and within -2.5 to +4.4% over 8
mismatch samples. The gate keeps at most 7.6% of the source swing
(ff_cold, at most 12%). 2.44 GHz stays 3.57% inside the tuning range at
ss_hot and 3.60% at ff_cold (at least two codes, 2.4%). In the decision-path
benches the detector gives 3.19 mV for tank amplitudes of 63 against 60 mV
at ss_hot (at least 3 mV), one level applied twice reads within 0.18 mV,
the held level follows at most 6.1% of VDET's movement (at most 10%), the
code-0 level is held within 0.24 mV of VDET after idle (at most 0.5 mV), the
comparator keeps a level 3 mV up and rejects one 3 mV down at every corner
and in 8 mismatch samples, the detector settles within 0.1 mV 53 to 104 ns
after waking from sleep (within the 140 ns settle phase), and its bias loop
overshoots a bias step by under 0.1%. The model bench gives a tank of at
least 326 ohm at the calibrated code (at least 250 ohm) and a loaded Q of
at least 8.79 over the codes (at least 8). The LU.b and wide-line spacing
counts of the own rule script are 0 on both cells.

The five planted faults, each a patch under `tests/faults/`, were caught:
CG1 at a tenth of its size (gate residual), the bank inverters' substrate
ties left out (LU.b), the bank's MSB switch drawn at the LSB's size (tank
Q on the model bench), the calibration logic's keep condition inverted
(logic bench) and a dump segment of M2 with its drains on the tank (gain
step).

In the cells' own configurations the input stage (18,455 um2, 1,055 fF of
wiring) and the bank (6,486 um2, 199 fF of wiring) pass the kit's DRC, the
LVS match and extraction, and `make drc` counts no Magic DRC error on either.
`doc/crossings.rst` records the runs at the three corner crossings, where
the input stage, the bank and both modes hold every row. The noise figure
there reaches 5.56 dB at ff, 1.08 V, 105 C, 0.04 dB inside the 5.6 dB
budget of the extracted core: the dump group's capacitance on the cascode
node cost about 0.7 dB of noise figure (design note 39). The decision signal
there is 1.98 and 2.30 mV at the two hot crossings with fast passives,
against a 3 mV budget, and this stands in `signoff/pending` after three
recorded designs. The comparator still decides right there, and the start-up
at the worst crossing keeps code 9, one below the code with most gain,
1.23% from 2.44 GHz.

The calibration keeps code 6 at tt, code 3 at ss_cold, code 2 at ss_hot and
code 10 at ff_cold. At tt and ss_cold that is the code with most gain at
2.44 GHz. At ss_hot and ff_cold it is the code below, whose gain there is
0.007 and 0.03 dB lower (model bench, whole LNA), so the two codes are a tie
for the detector. The model calibrates to the code with most gain at each
corner. A calibration at tt started with gain_low_req high (`make cal
GAIN_REQ=1`, run outside CI on commit 1ab2189) keeps code 6, as the plain
one does.

The last clean-clone run of `.ci/run`, on commit 7404ffe (empty HOME, 8
cores), ended SIGNOFF PASS on all three configurations with all five
planted faults caught and `make test` at 219 passed and 1 listed miss, in
1333 s of wall time and 7812 s of CPU, 612 s over CI's budget of 7200 s
(120 minutes); this stands in `signoff/pending` as `ci_cpu_budget`. Only
the documents changed after the run of 78d971c, which took 7204 s, and the
run of 0a6d4c4 with the same benches took 6689 s on the same kind of
machine: the same benches took up to 17% more CPU in one run than in
another (the calibration 3749, 3022 and 2872 s, detpath 779, 674 and 630 s,
newest first). The `signoff run` of `signoff/dulna.toml` took 962 s of wall
time, the two cells' runs 12 and 13 s. One calibration run took 283 to
331 s of CPU on one thread (the twelve runs shared 8 cores with the other
benches), against a budget of 240 s, which also stands in
`signoff/pending`. The table below
is the one that CI printed in the run of 7404ffe
(`scripts/cpu_report.tcl`): each bench's CPU summed over its corners and
samples from ngspice's own accounting or, for a command bench, from the
process and its children; each fault's runs; each step's CPU from bash; and
what each signoff run spent outside those runs (loading netlists and the
kit, the faults' builds, signoff's own checks) as its rest. Earlier
clean-clone runs took 8515 to 8952 s of CPU on this kind of machine and
10,791 s on another 8-core machine; design note 43 gives the cuts.

| Part | Runs | CPU, s |
|---|---|---|
| bench dulna/cal | 12 | 3748.9 |
| bench dulna/detpath | 4 | 779.3 |
| bench dulna/modes | 4 | 545.4 |
| step make_test |  | 513.9 |
| bench dulna/model | 4 | 368.6 |
| bench dulna/compress | 4 | 287.0 |
| bench dulna/pdown | 4 | 286.0 |
| bench dulna/compare | 8 | 279.1 |
| bench dulna/detloop | 4 | 229.9 |
| rest of signoff:dulna |  | 191.3 |
| bench dulna/flow | 1 | 104.2 |
| bench dulna/stab | 4 | 72.1 |
| bench dulna/logic | 1 | 65.8 |
| fault dulna/cal_keep_inverted | 1 | 48.6 |
| rest of signoff:dulna_input |  | 29.9 |
| bench dulna_bank/bank_step | 4 | 29.6 |
| bench dulna/ac | 4 | 24.6 |
| bench dulna/noise | 4 | 23.2 |
| bench dulna/s11 | 4 | 22.5 |
| rest of signoff:dulna_bank |  | 19.4 |
| fault dulna/input_cg1_tenth | 4 | 17.5 |
| bench dulna/rules | 4 | 17.2 |
| fault dulna/input_dump_on_tank | 4 | 17.0 |
| bench dulna_input/y21 | 4 | 15.3 |
| fault dulna/bank_inverter_ties | 4 | 13.4 |
| bench dulna/power | 1 | 12.7 |
| bench dulna/tank | 4 | 9.1 |
| step make_cosim |  | 9.0 |
| step make_layout |  | 7.4 |
| bench dulna/bias | 12 | 7.3 |
| fault dulna/bank_msb_switch | 4 | 7.1 |
| step make_drc |  | 6.2 |
| bench dulna/tune | 4 | 3.2 |
| total of the 7 steps | | 7811.7 |

## 3. Drawn core

The input stage and the tuning bank are drawn by the Magic Tcl scripts
`layout/dulna_input.tcl` and `layout/dulna_bank.tcl`, which place the kit's
own devices through its Magic device procedures and paint the wiring at typed
coordinates. The input stage has one row of 4 um fingers (dummy, half of M1,
M3, the other half of M1, dummy) under a shared vbn gate bar. M2 sits above
M1 as one row of 14 four-finger segments in a mirror-symmetric order of the
always-on, switched and dump groups, so that a gradient moves the tank and
dump groups alike. The gain switches, their drivers and the power-down
pull-downs sit beside the vbn riser, M4 and the choke-drop replica beside
them, the twelve 30 um gate MIMs above, a gate-oxide decap on iref under
the CG2 MIMs, and a substrate ring. The bank has its fixed MIM and the four
binary MIMs in a row, each switch under its MIM's bottom plate, the tank bus on TopMetal2
along the top plates, and the resistors and local inverters to the east in
their own well. The plots below were rendered from the GDS of `make layout`
by `doc/plots/layout_png.py`.

![dulna_input](doc/plots/dulna_input_layout.png)

![dulna_bank](doc/plots/dulna_bank_layout.png)

Each cell has its own configuration of kind analog (`signoff/dulna_input.toml`,
`signoff/dulna_bank.toml`), where signoff runs the kit's KLayout DRC, Magic
extraction with netgen LVS and extraction with wire resistance, and one row on
the cell alone. In `signoff/dulna.toml` both cells are simulated from their
capacitance-only extraction, with the equal fingers of each device merged
into one instance and their junctions summed by `layout/merge_fingers.tcl`.
Magic writes every finger as its own transistor, which doubled the CPU time
of a calibration run, and wire resistance slowed it further. The merged
netlist gives the same ac and noise figures as Magic's (design notes 17 and
40). The project's own
rule script `layout/rules.tcl` (KLayout, `layout/rules.drc`) counts LU.b
violations and wide-line spacing violations on both GDS files.

## 4. Using it

The table below lists the commands. Each runs from the repository root.

| Command | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.08 TEMP=105` | ac, s11, stab and noise benches at one condition (CORNER tt, ss or ff), on the extracted core, in both gain modes; the rows that apply there are judged |
| `make cal TEMP=-40` | one whole-circuit start-up with the logic in d_cosim; the last line gives the final code, its centre, its distance from 2.44 GHz and the code with most gain there. `GAIN_REQ=1` starts it with gain_low_req high |
| `make layout` | both cells' GDS and Magic views under `build/layout`, and their merged capacitance-only netlists |
| `make drc` | Magic's DRC count of each cell, then the own LU.b and wide-line spacing counts |
| `make lvs` | signoff's extraction and netgen match of each cell |
| `make pex` | ac, s11 and noise on the extracted core at one condition, as `make sim` |
| `make crossings` | the shortest benches, the gain-step and power-down benches at the three crossings and one start-up at ff, 1.08 V, 105 C (outside CI, recorded in `doc/crossings.rst`) |
| `make model CORNER=ss VDD=1.08 TEMP=105` | fits the real-number model from that condition's block runs, runs it, and prints its gain error against the whole transistor LNA, its IIP3 and the fitted parameters; at tt with the default supply and temperature it also rewrites `model/dulna_params.svh` |
| `make sweep` | gain at every code from 2.2 to 2.7 GHz in both gain modes and a two-tone test on the model fitted at tt, into `model/results` (kept whether they pass or fail) |
| `make flow` | the stock OpenROAD flow of `dulna_cal` under `build/flow`, then its setup and hold slack at the slow and fast Liberty corners with a 5% derate, and its routing violations |
| `make plots` | the datasheet curves (outside CI) into `doc/plots` with gnuplot |
| `make cosim` | builds the logic for d_cosim with Verilator (`ngspice vlnggen`) |
| `make test` | RTL testbench in Icarus and Verilator, known-answer tests of the bench measures, the rule script, the finger merge, the flow's report parsing, the logic bench's result parsing, the model's fit and measures, and the datasheet tables |
| `make signoff` | `signoff run signoff/dulna.toml`, every row at every corner |

A corner, supply or temperature outside the specification, or a value that
is no number, stops `make sim`, `make cal`, `make pex` and `make model` with the allowed
values before any simulation starts.

## 5. Tools

The project needs ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`),
Yosys, OpenROAD with OpenSTA and the stock OpenROAD flow scripts under
`FLOW_HOME`, tclsh and the IHP SG13G2 kit under `PDK_ROOT`. `make plots`
also needs gnuplot (Debian's gnuplot-nox). Sign-off uses the `signoff`
command installed on the machine. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows that are not met yet stand in
`signoff/pending` with their reasons, and a run that fails only on those ends
SIGNOFF OPEN.

The test command is `make test`. CI (`.ci/run`) builds the logic and both
cells, runs `make drc` and `make test`, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`, the wall time of
each step and the CPU time of the whole run. `scripts/cpu_report.tcl` then
prints the CPU time of each bench (summed over its corners and samples), of
each planted fault and of each step, largest first, with the total. A
deck's time is the sum of the "Total analysis time" lines that ngspice
prints at each `rusage time` (every deck calls it before each `reset` and
at its end), a command bench's is its own `cpu_s` line (the process and
its children, from `/proc`), and a step's is what bash's `times` gives for
it. What a signoff run spends outside those runs (loading netlists and the
kit, the faults' builds, signoff's own checks) is its rest.

## 6. Documents

`doc/datasheet.rst` is the datasheet: pins, operating conditions,
electrical characteristics of each view, calibration timing, power, area, the
model and the main curves. `doc/design_review.rst` keeps the faults found in the architecture, in the
first circuit and in the plan of the gain modes, with the test that covers each. `doc/design_notes.rst` keeps
each design failure met, with its cause and fix. `doc/crossings.rst` records
the runs at the corner crossings. The reference for the circuit is "Design of
Analog Integrated Circuits, Homework 2: common-gate LNA with cascode
current-mirror bias" (in Italian), whose section on simulations shows why the
mirror's gates need MIM decoupling at the resonance.
