# Trivane

Trivane is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2 that
retunes its own output tank every time the radio wakes. The core is a cascode common-source stage
with inductive source degeneration and an extra gate-source MIM (Cex) for a simultaneous noise
and power match. Its load is a coil with an rppd Rq across it and a 4-bit binary bank of cap_cmim
units switched by sg13_lv devices. After enable, the tune_ctrl controller steps the bank through
all 16 codes while a -30 dBm tone at 2.44 GHz is applied, an envelope detector and a
sample-and-compare comparator keep the best code, and the detector and comparator power down
once the best code is applied.

```
 rfin --Lg-- lna_core ---- out --+-- mixer load (100 fF)
              |    |             +-- Ld and Rq to vdd
             Ls  vbias           +-- cap_bank <------------ b[3:0] -------------------+
              |    |             +-- env_detector -- det --> sample_comparator        |
             vss  lna_bias <-- iref                          |  ^ arm, force, clk     |
                                                     better  v  |                     |
                                                            tune_ctrl ---- code ------+
```

## Results

The whole circuit now simulates the extracted netlists of the drawn lna_core and cap_bank, with
lna_bias, env_detector and sample_comparator from their schematics. The extracted figures below
come from CI's `signoff run signoff/trivane.toml` on a clean clone of this version (1,548 s
wall on 8 cores). The schematic figures come from the last CI-style run before the layouts
went in, when both blocks were still simulated from their schematics without wire loads. The
core NF and bank range rows come from signoff/lna_core.toml and signoff/cap_bank.toml. The
model's rows come from the model bench, which builds the Verilog-A model from block runs at
each corner and sample. The limits are the specification's. The last lines of the three
configurations in that run were:

    SIGNOFF PASS cap_bank: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS lna_core: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
    SIGNOFF PASS trivane: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

| Row | Limit | Source | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| Gain at 2.44 GHz (dB) | at least 11 | extracted | 23.98 | 23.07 | 24.06 | 24.86 |
| | | schematic | 24.34 | 23.41 | 24.29 | 25.12 |
| Band ripple, 2.402 to 2.480 GHz (dB) | at most 1 | extracted | 0.18 | 0.11 | 0.29 | 0.12 |
| | | schematic | 0.23 | 0.14 | 0.16 | 0.16 |
| Noise figure at 2.44 GHz (dB) | at most 4.5 (stretch 3) | extracted | 2.10 | 2.60 | 1.74 | 1.62 |
| | | schematic | 2.04 | 2.50 | 1.68 | 1.60 |
| Largest in-band S11 (dB) | at most -7 (stretch -10) | extracted | -16.7 | -12.0 | -12.8 | -17.6 |
| | | schematic | -18.5 | -16.1 | -17.0 | -13.8 |
| Least Rollett K, 16 codes, 0.1 to 10 GHz | above 1 | extracted | 21.6 | 24.5 | 28.8 | 21.1 |
| | | schematic | 26.9 | 30.5 | 37.3 | 26.7 |
| Largest delta, 16 codes, 0.1 to 10 GHz | below 1 | extracted | 0.956 | 0.962 | 0.961 | 0.953 |
| | | schematic | 0.951 | 0.957 | 0.956 | 0.951 |
| Largest bank switch drain, all 15 units (V) | at most 1.5 | extracted | 1.35 | 1.21 | 1.22 | 1.49 |
| | | schematic | 1.36 | 1.24 | 1.26 | 1.49 |
| Calibration error (dB) | at most 0.5 | extracted | 0.045 | 0.041 | 0 | 0.009 |
| Calibration time (us) | at most 2 | extracted | 1.806 | 1.806 | 1.806 | 1.806 |
| Supply current after calibration (mA) | at most 5, tt | extracted | 3.10 | | | |
| Chosen code (best code from the full sweep) | 2 to 13 | extracted | 6 (7) | 3 (4) | 4 (4) | 11 (12) |
| Largest out voltage (V) | | extracted | 1.38 | 1.23 | 1.24 | 1.55 |
| Transient peak less .ac peak (codes) | -0.25 to 0.25 | extracted | -0.19 | -0.08 | -0.08 | -0.11 |
| Forced-sample det residue (mV) | -0.5 to 0.5 | extracted | 0.013 | 0.066 | 0.033 | -0.012 |
| Gate bias error when code 0 is sampled (mV) | at most 1 | extracted | 0.012 | 0.063 | 0.051 | 0.015 |
| Bias replica loop phase margin (degrees) | at least 60 | extracted core | 79.7 | 79.3 | 75.9 | 86.4 |
| Comparator threshold, 20 samples, least to largest (dB) | 0.02 to 0.15 | extracted pair | 0.028 to 0.072 | 0.038 to 0.080 | 0.038 to 0.062 | 0.023 to 0.065 |
| Core NF, drawn core and bank (dB) | at most 4.5 | extracted | 2.10 | 2.60 | 1.74 | 1.62 |
| Bank range margin, drawn pair (MHz) | at least 0 | extracted | 138.9 | 51.2 | 54.9 | 39.8 |
| Own LU.b and wide-line violations, both layouts | 0 | layout | 0 | | | |
| Search on the model, 20 samples, least to largest (dB) | at most 0.5 | model | 0 to 0.049 | 0 to 0.047 | 0 to 0.066 | 0.008 to 0.072 |
| Model gain less the transistors', worst of 16 codes (dB) | at most 1 | model and extracted pair | 0.007 | 0.008 | 0.007 | 0.007 |
| Controller bench failures, reset unknowns | 0, 0 | RTL | 0, 0 | | | |
| Controller flow: route violations, period, derate | 0, 50 ns, 5 % | routed layout | 0, 50, 5 | | | |
| Controller setup and hold slack, slow and fast (ns) | at least 0 | routed layout | 13.66, 0.39 slow; 14.33, 0.13 fast | | | |

The comparator threshold means over the 20 samples are 0.046, 0.055, 0.057 and 0.044 dB, at
22 to 42 CPU seconds a sample under CI's load and about 25 s alone. With 85 C and 1.08 V at
fast_cold, where the crossings put the detector's slope lowest, the same 20 samples read 0.025
to 0.069 dB (mean 0.046, row comparator_threshold_hot_low_supply). The held code is one below the best on a flat peak,
0.045 dB or less down, because the designed threshold keeps the held code on a near tie.
Extraction moved the tank down by about two codes and took 2 to 5 dB of S11 margin at the
slow corners, while the largest switch drain at fast_cold (1.493 V against 1.5 V) and the
largest delta (0.962) kept the margins they had on the schematic. The calibrate bench takes 22
to 23 CPU minutes a corner on the extracted pair in CI, and the four corners run in parallel.

doc/crossings.rst holds the crossings of supply, temperature and passives, made by `make
crossings` outside CI.

### Comparator clock gate and strong signals

The rows below are newer than that CI run. They come from `signoff sim signoff/trivane.toml
calibrate --corner tt` and `signoff sim signoff/trivane.toml strong --corner CORNER` on the
extracted lna_core and cap_bank, with the other blocks from their schematics.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| StrongARM latch transitions from 30 ns after done to 2.12 us | 0 | 0 | | | |
| Largest MOS oxide voltage at -20 dBm, lna_core, cap_bank and env_detector (V) | at most 1.5 | 1.582 | 1.431 | 1.470 | 1.726 |
| Largest MOS junction reverse voltage at -20 dBm, same devices (V) | at most 1.6 | 1.682 | 1.508 | 1.559 | 1.852 |
| out peak at -20 dBm (V) | | 1.682 | 1.508 | 1.559 | 1.852 |
| Code tuned to 2.44 GHz (gain peak) | | 7 | 3 | 3 | 11 |

The latch clock stops after done, so its last transition at tt falls at 1.850 us, 25 ns after
done's own edge, and the supply current row reads vdd from 2.02 to 2.12 us (3.10 mA). The same
calibrate run held code 7, the best code, with every one of the 15 decision edges giving the
latch a full clock pulse. The strong bench runs a -20 dBm tone at 2.44 GHz for 40 ns on the
code whose gain peak lies nearest 2.44 GHz, with the detector and comparator off. Its oxide
figure is set by an off bank switch (drain to source), and its junction figure by M2's drain,
which is out, against its bulk at vss. Both rows stand in signoff/pending until the off bank
drains rest near vdd/2 and M2 sits in an isolated p-well, since both miss at tt and
fast_cold. The bench takes 51 to 69 CPU seconds a corner, and that calibrate run took 2,327
CPU seconds with other simulations sharing the machine. With the clock gate and the detector's
and comparator's split fingers in, `signoff sim signoff/trivane.toml threshold --corner
fast_cold --samples 20` reads 0.027 to 0.069 dB (mean 0.047) for the row
comparator_threshold_hot_low_supply.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE, Verilator, Icarus
Verilog, Yosys, OpenROAD with ORFS in `$FLOW_HOME`, OpenVAF, KLayout, Magic and Netgen, the
SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` and Python 3. The Python packages (numpy, scikit-rf,
matplotlib, pytest, gdstk and klayout) are installed by `make deps`, which every target that
needs them runs first. `signoff` judges every figure against the specification's limits, and
only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make calibrate` | installs the Python packages, builds tune_ctrl for d_cosim and the two layouts, and runs the calibrated whole circuit at tt, printing its results table |
| `make test` | installs the Python packages and runs the pytest suite of the Python measurements |

CI (`.ci/run`) installs the packages, builds from source (tune_ctrl, the model and the
layouts), runs `signoff run` on signoff/cap_bank.toml, signoff/lna_core.toml and
signoff/trivane.toml, then `make datasheet` and `make test`, and prints `signoff/pending`, the
list of what is not met or not built yet. It also prints the CPU of each of those steps, the
CPU that each command bench printed (trivane/cpu.py writes both as build/ci_cpu.rst) and the
total. `make datasheet` writes the curves and results table of doc/datasheet.rst from the last
`signoff run signoff/trivane.toml`, and leaves Touchstone and noise-figure files in
build/datasheet/. `make layout-png` redraws the layout pictures in doc/, `make crossings` runs
the crossings of doc/crossings.rst and `make resistance` extracts the two drawn blocks with
wire resistance for doc/resistance.rst.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice, layout/lna_core.py | M1 and M2 at 100 um, each six RF cells of five 3.333 um fingers, L = 0.13 um, 3 mA; M2 in an isolated p-well with its body on mid, whose junctions (218 fF mid to vdd, 50 fF vdd to vss) the merge adds to the extracted netlist; Cex 363 fF; Cin 2 pF; Rb 7.9 kohm; drawn, 7,361 um2 |
| lna_bias | circuits/lna_bias.spice | 1/30 replica of M1 and M2 fed by iref = 100 uA; 5 uA nbias for the detector and comparator |
| cap_bank | circuits/cap_bank.spice, layout/cap_bank.py | 717 fF fixed MIM and 1, 2, 4, 8 units of 37 fF MIM with 10.5 um switches; each off drain rests at 5/9 of vdd through one 25 kohm rhigh, from a divider of about 7 uA held by 4.0 pF, which its bit driver passes through a transmission gate; the driver breaks before it makes, so the level never feeds the low path; returns strapped to a 6 um vss bus with pins at both ends; drawn, 16,455 um2 |
| env_detector | circuits/env_detector.spice | 16 um source follower in two 8 um fingers, 0.5 pF hold, 10 uA sink, two-section RC filter |
| sample_comparator | circuits/sample_comparator.spice | auto-zeroed preamplifier with series sampling capacitor, StrongARM latch, SR latch; a wake latch keeps it zeroed from cmp_en rising to the end of the forced sample; a clock gate stops the latch clock while cmp_en is low |
| coil | circuits/coil.spice | lumped L with series R for Q = 10 at 2.44 GHz (Lg 9.5 nH, Ls 0.6 nH, Ld 3.3 nH) |
| trivane_rf | circuits/trivane_rf.spice | the five blocks, three coils and Rq |
| tune_ctrl | rtl/tune_ctrl.sv, flow/ | sweep controller in SystemVerilog, run in ngspice through d_cosim; 151 cells on ihp-sg13g2 through the stock OpenROAD flow |

M1 and M2 use the kit's RF model (rfmode=1), which adds about 40 ohm of gate resistance to
each instance whatever its fingers, so each transistor is six cells in parallel. Magic writes a
drawn RF transistor finger by finger, which would count that resistance once a finger, so `make
layout` also writes our own extracted netlist of lna_core (build/rf/lna_core.spice):
layout/merge.py puts Magic's fingers back into the cells that layout/lna_core.py declares, with
all of Magic's wiring capacitance kept. Every configuration names it as lna_core's `extracted`
netlist, and signoff checks it against the schematic and Magic's capacitance. The helper
configuration layout/extract.toml gives Magic's own extraction for the merge.

M2's isolated p-well is a pair of junctions that Magic writes no device for, and signoff 1.6c
refuses the kit's isolbox device in the schematic and in our extracted netlist (the 'tool:'
row lna_core_isolbox in signoff/pending). The drawing script therefore declares its isolbox,
and the merge adds both junctions to build/rf/lna_core.spice as capacitors at the kit's diode
model value for the drawn size and the core's operating point, taking the largest corner
(layout/isolbox.py, with its bias table layout/isolbox_bias.toml). The isolbox bench of
signoff/lna_core.toml holds those capacitors to the kit's own isolbox at every corner, and the
gate_resistance bench holds M1's six cells at the RF model's 7.9 ohm of gate resistance.

## Calibration sequence

Counts are 50 ns cycles of the 20 MHz clock after en rises. Codes change on rising edges. arm,
force and cmp_en are launched on falling edges, so they are steady through each high half and
cmp_en never races the comparator's clock gate, which takes it while clk is low. manual passes
code_in to the bank at once and reaches the sequencer through a two-flop synchroniser.

| Cycle | Action |
|---|---|
| 0 to 2 | en synchronised by two flops, the LNA bias settles from the raw en |
| 2 | det_en high and code 0 applied on the rising edge, cmp_en high on the falling edge |
| 5 | force: code 0 is sampled as the held best |
| 4 + 2k | code k applied, for k = 1 to 15 |
| 5 + 2k | arm: the comparator decides on the rising edge, samples det in the high half when better, and the controller records k on the falling edge |
| 36 | best code applied, done high and det_en low on the rising edge, cmp_en low on the falling edge; the comparator's clock gate lets this edge's latch pulse finish and passes no later one |

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, trivane_rf.spice and coil.spice |
| benches/ | the calibrate, strong-signal, compression, stability, isolbox, gate-resistance and bank-level decks; benches/blocks/ holds each block's own testbenches |
| rtl/, tb/ | tune_ctrl.sv, its one-vector d_cosim wrapper, the self-checking Icarus bench with its behavioural gain and comparator model, and the reset test |
| flow/ | the ORFS configuration, SDC and the script that runs the flow and prints route violations and slack at the slow and fast corners |
| trivane/ | Python: gm/ID tables, ngspice and Touchstone readers, the RF measures, the calibrate, threshold, strong-signal, compression, isolbox, gate-resistance and bank-level benches, the datasheet and the CI CPU table |
| layout/ | the gdstk drawing scripts of lna_core and cap_bank, the PCell loader, the merge of the extracted fingers into their RF cells with the isolbox junctions, the own LU.b and wide-line measure, the layout pictures |
| signoff/ | trivane.toml, the locked limits and pending |
| doc/ | datasheet, design review, design failures, crossings, resistance and CI CPU |
| tests/ | pytest, with its inputs in tests/cases/, and the planted faults in tests/faults/ |
