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

The figures below come from CI's run of commit d484450 on 2026-12-25 (`bash .ci/run` with
CI=true and an empty HOME, in a clean clone with the lock beside it, 2,003 s wall on 8 cores).
trivane.toml simulates the whole circuit with the extracted netlists of the drawn lna_core and
cap_bank and the other three blocks from their schematics, so signoff labels its rows "met on
the schematic". lna_core.toml and cap_bank.toml simulate both drawn blocks extracted. The model
rows come from the Verilog-A model built from block runs at each corner and sample. The last
lines of the three configurations were:

    SIGNOFF PASS cap_bank: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS trivane: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Figures in brackets are the previous release (commit f2b2ca7), from `signoff sim` runs of the
same benches on the same machine, where a row moved. The compression figures in brackets come
from the compression bench run on that release's circuits, and the strong-signal figure in
brackets from that release's own CI run. They were taken before M2's well
junctions, the break-before-make bank drivers and the falling-edge cmp_en went in. The limits
are the specification's, or the project's own for the rows below the line of calibration time.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Gain at 2.44 GHz (dB) | at least 11 | 24.29 (24.48) | 23.47 (23.60) | 24.59 (24.65) | 25.13 (25.25) |
| Band ripple, 2.402 to 2.480 GHz (dB) | at most 1 | 0.23 (0.12) | 0.14 (0.20) | 0.19 (0.24) | 0.16 (0.22) |
| Noise figure at 2.44 GHz (dB) | at most 4.5 (stretch 3) | 2.33 (2.25) | 2.88 (2.78) | 1.92 (1.86) | 1.79 (1.74) |
| Largest in-band S11 (dB) | at most -7 (stretch -10) | -17.07 (-16.38) | -12.24 (-11.86) | -12.96 (-12.71) | -16.49 (-15.69) |
| Least Rollett K, 16 codes, 0.1 to 10 GHz | above 1 | 8.45 (6.83) | 7.81 (6.00) | 6.19 (5.69) | 8.96 (7.69) |
| Largest delta, 16 codes, 0.1 to 10 GHz | below 1 | 0.9691 (0.9666) | 0.9734 (0.9716) | 0.9740 (0.9713) | 0.9639 (0.9601) |
| Calibration error (dB) | at most 0.5 | 0.037 (0) | 0 (0.028) | 0.005 (0.044) | 0.003 (0.035) |
| Calibration time (us) | at most 2 | 1.806 | 1.806 | 1.806 | 1.806 |
| Supply current after calibration (mA) | at most 5, tt | 3.129 (3.123) | | | |
| Chosen code (best code from the full sweep) | 2 to 13 | 6 (7) [7 (7)] | 3 (3) [3 (4)] | 3 (4) | 11 (12) |
| Largest bank switch drain (V) | at most 1.5 | 0.80 (0.78) | 0.73 (0.72) | 0.74 (0.73) | 0.88 (0.85) |
| Largest out voltage in calibration (V) | | 1.418 | 1.229 | 1.250 | 1.487 (1.498) |
| Transient peak less .ac peak (codes) | -0.25 to 0.25 | -0.12 | -0.12 | -0.11 | -0.16 |
| Forced-sample det residue (mV) | -0.5 to 0.5 | 0.022 | 0.077 | 0.039 | -0.009 |
| Gate bias error when code 0 is sampled (mV) | at most 1 | 0.012 | 0.060 | 0.043 | 0.022 |
| Latch transitions after done | 0 | 0 | 0 | 0 | 0 |
| Lowest clk_n after done (share of vdd) | at least 0.9 | 0.989 | 0.985 | 0.986 | 0.992 |
| Highest latch output after done (share of vdd) | at most 0.1 | 0.0004 | 0.0005 | 0.0005 | 0.0003 |
| Decision edges with a short latch pulse | 0 | 0 | 0 | 0 | 0 |
| Largest VDS, VGS or VGD at -20 dBm (V) | at most 1.5 | 1.276 | 1.161 | 1.167 | 1.366 (1.346) |
| Largest reverse VDB or VSB at -20 dBm (V) | at most 1.6 | 1.276 | 1.161 | 1.167 | 1.366 (1.346) |
| Input 1 dB compression, high gain (dBm) | at least -20 | -14.68 (-14.43) | -14.54 (-14.52) | -15.10 (-15.21) | -15.26 (-14.97) |
| Bias replica loop phase margin (degrees) | at least 60 | 81.1 | 79.3 | 75.7 | 87.3 |
| Comparator threshold, 20 samples, least to largest (dB) | 0.02 to 0.15 | 0.029 to 0.053 | 0.039 to 0.062 | 0.036 to 0.063 | 0.023 to 0.066 |
| Core NF, lna_core.toml (dB) | at most 4.5 | 2.33 | 2.88 | 1.93 | 1.79 |
| M1 gate resistance in the RF model (ohm) | 5 to 20 | 7.92 | 7.92 | 7.92 | 7.92 |
| M1 input resistance through the g1 wiring (ohm) | | 2.74 | 2.72 | 2.77 | 2.59 |
| Isolbox p-well junction margin over the kit's model (fF) | at least 0 | 5.3 | 0.37 | 18.0 | 13.5 |
| Isolbox substrate junction margin (fF) | at least 0 | 2.0 | 0.9 | 4.2 | 6.0 |
| Bank range margin, cap_bank.toml (MHz) | at least 0 | 140.0 (131.8) | 53.7 (63.7) | 60.8 (68.5) | 34.6 (26.0) |
| Off-drain level departure in a sweep (mV) | at most 100 | 62 (185) | 61 (173) | 73 (191) | 63 (190) |
| Own LU.b and wide-line violations, both layouts | 0 | 0 | | | |
| Search on the model, 20 samples, least to largest (dB) | at most 0.5 | 0 to 0.043 | 0 to 0 | 0.001 to 0.011 | 0 to 0.070 |
| Model gain less the transistors', worst of 16 codes, nominal (dB) | at most 1 | 0.010 | 0.011 | 0.009 | 0.010 |
| Controller bench failures, reset unknowns and registers | 0, 0, 0 | 0, 0, 0 | | | |
| Controller route violations, period, derate | 0, 50 ns, 5 % | 0, 50, 5 | | | |
| Controller setup and hold slack (ns) | at least 0 | slow 13.85 and 0.378, fast 14.40 and 0.127 (13.67 and 0.394, 14.33 and 0.133) | | | |

The chosen-code row gives the CI run's code with the .ac best in brackets, then the previous
release's in square brackets. At tt the held code is now one below the best on a flat top,
0.037 dB down, because the designed threshold keeps the held code on a near tie. The model's
agreement is judged at nominal only, since each sample of the model bench is a different die
in each of its block decks. The threshold row at fast_cold with 85 C and 1.08 V
(comparator_threshold_hot_low_supply) reads 0.027 to 0.069 dB (mean 0.046). With M2's well
junctions in, NF rose by 0.05 to 0.10 dB and gain fell by 0.07 to 0.19 dB, and the largest
delta moved from 0.9716 to 0.9740. The worst strong-signal figure is now a bank driver's pmos
(gate2 against vdd at fast_cold), with the off switches lower. The largest input that a
wake-up tolerates is -20 dBm, because every sweep runs in high gain.

### CPU

CI's total was 245.9 CPU minutes (trivane/cpu.py's table of the same run is doc/ci_cpu.rst),
over the 200 CPU minute budget that lets a 2-core machine finish within 120 minutes. calibrate
took 1,571 to 1,641 CPU s a corner (1,724 to 1,775 s wall, four corners side by side), the
model bench 84 runs of 55 to 95 CPU s, and the threshold bench 20 samples of 45 to 58 CPU s.
This machine runs the same decks about twice as slowly as the one that measured the previous
release's 114 CPU minutes: calibrate at tt with two other simulations beside it took 1,256 CPU s
for the previous release and 1,340 CPU s for this one, against the 657 s quoted for the
previous release on a quiet machine. Both are about twice the 10 CPU minute aim. The benches
added in this release (compression, bank level, isolbox, gate resistance and their faults)
cost 5.4 CPU minutes of the total, and calibrate costs about 7 % more than before. The
threshold staircase, about 25 of the 46 CPU s that each model sample spends on its threshold
decks, is the largest single cost left to cut.

doc/crossings.rst holds the crossings of supply, temperature and passives, made by `make
crossings` outside CI on an earlier release.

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
| tune_ctrl | rtl/tune_ctrl.sv, flow/ | sweep controller in SystemVerilog, run in ngspice through d_cosim; 154 cells on ihp-sg13g2 through the stock OpenROAD flow |

M1 and M2 use the kit's RF model (rfmode=1), which adds about 40 ohm of gate resistance to
each instance whatever its fingers, so each transistor is six cells in parallel. Magic writes a
drawn RF transistor finger by finger, which would count that resistance once a finger, so `make
layout` also writes our own extracted netlist of lna_core (build/rf/lna_core.spice):
layout/merge.py puts Magic's fingers back into the cells that layout/lna_core.py declares, with
all of Magic's wiring capacitance kept. Every configuration names it as lna_core's `extracted`
netlist, and signoff checks it against the schematic and Magic's capacitance. The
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
