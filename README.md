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

The figures below come from CI's run of commit 228b931 on 2026-12-25 (`bash .ci/run` with
CI=true and an empty HOME, in a clean clone with the lock beside it, 3,194 s wall on 8 cores,
three sign-off runs at a time). All five blocks are drawn, and every configuration simulates
them from our extracted netlists, so trivane.toml is judged on extracted netlists only.
**That run is not a sign-off.** One of the model bench's 80 sampled runs (slow_cold, sample 20)
lost the operating point of its whole-circuit deck, so four sampled rows of trivane.toml were
not measured there and trivane.toml failed. A 1 Tohm shunt in that deck (commit d2497be)
solved that sample, but CI's run of d2497be lost two others (slow_cold sample 5, slow_hot
sample 15). Commit 4203371 now tries a second and a third set of solver options when a sample
loses its operating point, and has not been through CI yet. The sampled rows below give the 79
runs that completed. The model rows come from the Verilog-A model built at each corner and sample from one run of the
extracted whole circuit (see The model below). The last lines of the six configurations were:

    SIGNOFF PASS cap_bank: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS env_detector: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS lna_bias: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS sample_comparator: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF FAIL trivane (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Figures in brackets are CI's run of commit d484450 on the same machine (the previous release,
with lna_bias, env_detector and sample_comparator from their schematics), where a row moved.
The limits are the specification's, or the project's own below the calibration time. The
threshold and agreement rows over samples are new in this release.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Gain at 2.44 GHz (dB) | at least 11 | 24.27 (24.29) | 23.46 (23.47) | 24.57 (24.59) | 25.13 |
| Band ripple, 2.402 to 2.480 GHz (dB) | at most 1 | 0.26 (0.23) | 0.17 (0.14) | 0.22 (0.19) | 0.19 (0.16) |
| Noise figure at 2.44 GHz (dB) | at most 4.5 (stretch 3) | 2.33 | 2.88 | 1.93 (1.92) | 1.79 |
| Largest in-band S11 (dB) | at most -7 (stretch -10) | -17.06 (-17.07) | -12.24 | -12.96 | -16.47 (-16.49) |
| Least Rollett K, 16 codes, 0.1 to 10 GHz | above 1 | 8.42 (8.45) | 7.79 (7.81) | 6.16 (6.19) | 8.93 (8.96) |
| Largest delta, 16 codes, 0.1 to 10 GHz | below 1 | 0.9690 (0.9691) | 0.9733 (0.9734) | 0.9739 (0.9740) | 0.9638 (0.9639) |
| Calibration error (dB) | at most 0.5 | 0.055 (0.037) | 0.002 | 0.028 (0.005) | 0.019 (0.003) |
| Calibration time (us) | at most 2 | 1.806 | 1.806 | 1.806 | 1.806 |
| Supply current after calibration (mA) | at most 5, tt | 3.132 (3.129) |  |  |  |
| Chosen code | 2 to 13 | 6 | 3 | 3 | 11 |
| Largest bank switch drain (V) | at most 1.5 | 0.80 | 0.73 | 0.74 | 0.88 |
| Transient peak less .ac peak (codes) | -0.25 to 0.25 | -0.12 | -0.12 | -0.10 (-0.11) | -0.13 (-0.16) |
| Forced-sample det residue (mV) | -0.5 to 0.5 | 0.223 (0.022) | 0.124 (0.077) | 0.110 (0.039) | 0.034 (-0.009) |
| Gate bias error when code 0 is sampled (mV) | at most 1 | 0.004 (0.012) | 0.066 (0.060) | 0.049 (0.043) | 0.012 (0.022) |
| Latch transitions after done | 0 | 0 | 0 | 0 | 0 |
| Lowest clk_n after done (share of vdd) | at least 0.9 | 0.993 (0.989) | 0.991 (0.985) | 0.992 (0.986) | 0.995 (0.992) |
| Highest latch output after done (share of vdd) | at most 0.1 | 0.0018 (0.0004) | 0.0022 (0.0005) | 0.0021 (0.0005) | 0.0014 (0.0003) |
| Decision edges with a short latch pulse | 0 | 0 | 0 | 0 | 0 |
| Largest VDS, VGS or VGD at -20 dBm (V) | at most 1.5 | 1.276 | 1.161 | 1.166 (1.167) | 1.346 (1.366) |
| Largest reverse VDB or VSB at -20 dBm (V) | at most 1.6 | 1.276 | 1.161 | 1.166 (1.167) | 1.346 (1.366) |
| Input 1 dB compression, high gain (dBm) | at least -20 | -14.63 (-14.68) | -14.51 (-14.54) | -15.22 (-15.10) | -15.53 (-15.26) |
| Bias replica loop phase margin (degrees) | at least 60 | 79.5 (81.1) | 75.3 (79.3) | 71.1 (75.7) | 87.8 (87.3) |
| Threshold bracket, losing edge, 20 samples (dB) | at least 0.02 | 0.043 to 0.065 | 0.051 to 0.062 | 0.055 to 0.067 | 0.044 to 0.057 |
| Threshold bracket, winning edge, 20 samples (dB) | at most 0.15 | 0.053 to 0.075 | 0.061 to 0.072 | 0.065 to 0.077 | 0.054 to 0.067 |
| Search on the model, 20 samples (dB) | at most 0.5 | 0.000 to 0.057 (0 to 0.043) | 0.000 to 0.011 (0 to 0) | 0.023 to 0.036 (0.001 to 0.011) | 0.013 to 0.026 (0 to 0.070) |
| Model gain less the transistors', nominal (dB) | at most 1 | 0.00020 (0.010) | 0.00029 (0.011) | 0.00026 (0.009) | 0.00014 (0.010) |
| The same over 20 samples (dB) | at most 1 | 0.00020 to 0.00026 | 0.00024 to 0.00033 | 0.00024 to 0.00031 | 0.00011 to 0.00015 |
| Core NF, lna_core.toml (dB) | at most 4.5 | 2.33 | 2.88 | 1.93 | 1.79 |
| M1 gate resistance in the RF model (ohm) | 5 to 20 | 7.92 | 7.92 | 7.92 | 7.92 |
| M2 isolbox p-well margin (fF) | at least 0 | 5.30 | 0.38 (0.37) | 18.00 | 13.52 |
| M2 isolbox substrate margin (fF) | at least 0 | 2.05 | 0.92 | 4.21 | 5.99 |
| Bank range margin, cap_bank.toml (MHz) | at least 0 | 136.6 (140.0) | 58.5 (53.7) | 65.8 (60.8) | 30.6 (34.6) |
| Off-drain level departure in a sweep (mV) | at most 100 | 62 | 61 | 73 | 63 |
| Bias supply current, lna_bias.toml (mA) | at most 5, tt | 3.112 |  |  |  |
| Core current (mA) | 2.7 to 3.3 | 3.004 | 2.969 | 2.940 | 3.116 |
| M2R isolbox p-well margin (fF) | at least 0 | 1.42 | 0.31 | 3.24 | 3.55 |
| M2R isolbox substrate margin (fF) | at least 0 | 0.79 | 0.23 | 1.44 | 2.10 |
| Detector settling, env_detector.toml (ns) | at most 50 | 25.4 | 30.4 | 28.5 | 20.4 |
| Comparator threshold, nominal, sample_comparator.toml (dB) | 0 to 0.5 | 0.058 | 0.056 | 0.061 | 0.051 |

The chosen code is calibrate's held code; the full sweep's best is one code higher at every
corner on the flat top of the response (6 of 7 at tt, 3 of 4 at slow_hot and slow_cold, 11 of
12 at fast_cold), within the calibration error shown. The previous release's threshold row printed
the bracket's midpoint (0.029 to 0.066 dB over all corners). With the drawn comparator the
threshold fell to about 0.03 dB, so its trim step was doubled, and both edges of the bracket are
now judged. At fast_cold with 85 C and 1.08 V the two edge rows read 0.031 to 0.072 (losing edge) and
0.041 to 0.082 dB (winning edge). The model's agreement is at nominal in its row and over the 20 samples
in the next. It is judged at 2.402, 2.42, 2.44, 2.46 and 2.480 GHz, and its largest figure per
corner, least, mean and largest over the samples, is 0.00020 / 0.00022 / 0.00026 dB at tt, 0.00024 / 0.00028 / 0.00033 dB at slow_hot, 0.00024 / 0.00027 / 0.00031 dB at slow_cold and 0.00011 / 0.00012 / 0.00015 dB at fast_cold. The agreement is this close because
the block figures and the check come from the same run, read through meters at the blocks'
pins, so it now measures the model's structure (A_in gm over the tank's admittance, Ld at its
design value, the bank filed by the code at its own pins) rather than two dies. With the bank's
bits crossed in trivane_rf it reads about 2 dB at tt (the planted fault, caught at every
corner). The forced-sample residue and the latch's highest level after done rose with the drawn
detector and comparator and stay inside their rows (0.22 mV against 0.5 mV at worst). The drawn
bias lowered the loop's phase margin by up to 4.6 degrees (75.7 to 71.1 at slow_cold); the
replica's plain model moved it by under 0.2 degrees against the RF model on the same layout.

### CPU

CI's total was 159.7 CPU minutes against the 200 CPU minute budget (trivane/cpu.py's table of
the same run is doc/ci_cpu.rst). .ci/run now signs off three runs at a time, because side by
side runs share the cache: the calibrate transient cut to 60 ns took 39 CPU s as one copy, 45 s
as three and 59 s as seven on this 8-core machine. calibrate took 1,222 to 1,482 CPU s a corner (the
previous release's CI, eight at a time, 1,571 to 1,641), the model bench 84 runs of
19 to 31 CPU s (55 to 95 before), and the threshold bench at 85 C and 1.08 V 20 samples of
17 to 21 CPU s (45 to 58 before). The model bench takes every block figure from one run of the
whole circuit with 17 operating points where the block decks had 38, and its threshold decks run
the staircase with a 1 ns step ceiling and the detector's tone at 16 ps, which moved no decision
and the slope by under 0.1 %. The detector bench costs 69 to 72 CPU s a corner, over its one-minute
aim, because the real comparator loads det.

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
| `make calibrate` | installs the Python packages, builds tune_ctrl for d_cosim and the five layouts, and runs the calibrated whole circuit at tt, printing its results table |
| `make test` | installs the Python packages and runs the pytest suite of the Python measurements |

CI (`.ci/run`) installs the packages, builds from source (tune_ctrl, the model and the
five layouts), runs `signoff run` on each configuration in signoff/ (cap_bank, env_detector,
lna_bias, lna_core, sample_comparator and trivane, three runs at a time), then `make
datasheet` and `make test`, and prints `signoff/pending`, the list of what is not met or not
built yet. It also prints the CPU of each of those steps, the
CPU that each command bench printed (trivane/cpu.py writes both as build/ci_cpu.rst) and the
total. `make datasheet` writes the curves and results table of doc/datasheet.rst from the last
`signoff run signoff/trivane.toml`, and leaves Touchstone and noise-figure files in
build/datasheet/. `make layout-png` redraws the layout pictures in doc/. `make crossings` runs
the crossings of doc/crossings.rst and `make resistance` extracts the core and bank with wire
resistance for doc/resistance.rst; neither was rerun for this release.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice, layout/lna_core.py | M1 and M2 at 100 um, each six RF cells of five 3.333 um fingers, L = 0.13 um, 3 mA; M2 in an isolated p-well with its body on mid, whose junctions (218 fF mid to vdd, 50 fF vdd to vss) the merge adds to the extracted netlist; Cex 363 fF; Cin 2 pF; Rb 7.9 kohm; drawn, 7,361 um2 |
| lna_bias | circuits/lna_bias.spice, layout/lna_bias.py | 1/30 replica of M1 and M2, one finger each of the core's RF cell beside a dummy finger, fed by iref = 100 uA, with replica_gate as a port of its own that trivane_rf ties to vbias; M2R in its own isolated p-well; 5 uA nbias for the detector and comparator from a 20:1 pmos mirror in one centred row; drawn, 4,353 um2 |
| cap_bank | circuits/cap_bank.spice, layout/cap_bank.py | 717 fF fixed MIM and 1, 2, 4, 8 units of 37 fF MIM with 10.5 um switches; each off drain rests at 5/9 of vdd through one 25 kohm rhigh, from a divider of about 7 uA held by 4.0 pF, which its bit driver passes through a transmission gate; the driver breaks before it makes, so the level never feeds the low path; returns strapped to a 6 um vss bus with pins at both ends; drawn, 16,455 um2 |
| env_detector | circuits/env_detector.spice, layout/env_detector.py | 16 um source follower in two 8 um fingers with its gate straight from in, 0.5 pF hold, 10 uA sink from a matched mirror pair, two-section RC filter in a row so det leaves on the far side; drawn, 2,336 um2 |
| sample_comparator | circuits/sample_comparator.spice, layout/sample_comparator.py | auto-zeroed preamplifier with series sampling capacitor, StrongARM latch, SR latch; a wake latch keeps it zeroed from cmp_en rising to the end of the forced sample; a clock gate stops the latch clock while cmp_en is low; hold, trim, coupling and delay capacitors as one array of 111 unit MIMs, input pairs in ABBA rows with dummies, the logic in its own rows behind a substrate-tie wall; drawn, 14,625 um2 |
| coil | circuits/coil.spice | lumped L with series R for Q = 10 at 2.44 GHz (Lg 9.5 nH, Ls 0.6 nH, Ld 3.3 nH) |
| trivane_rf | circuits/trivane_rf.spice | the five blocks, three coils and Rq |
| tune_ctrl | rtl/tune_ctrl.sv, flow/ | sweep controller in SystemVerilog, run in ngspice through d_cosim; 154 cells on ihp-sg13g2 through the stock OpenROAD flow |

M1 and M2 use the kit's RF model (rfmode=1), which adds about 40 ohm of gate resistance to
each instance whatever its fingers, so each transistor is six cells in parallel. Magic writes a
drawn RF transistor finger by finger, which would count that resistance once a finger, so `make
layout` also writes our own extracted netlist of lna_core (build/rf/lna_core.spice):
layout/merge.py puts Magic's fingers back into the cells that layout/lna_core.py declares, with
all of Magic's wiring capacitance kept. The other four blocks go through the same merge, which
joins the fingers of each plain device and drops shorted dummies, because the calibrate
transient evaluates every device at each 8 ps step. Every configuration names these as the
blocks' `extracted` netlists, and signoff checks each against its schematic and Magic's
capacitance. The configuration layout/extract.toml gives Magic's own extraction for the merge.
The bias replica is drawn in the core's RF cell but simulated with the plain model, which gives
the same DC, because the RF model's extra nodes left KLU's operating point singular at the slow
corners.

M2's isolated p-well is a pair of junctions that Magic writes no device for, and signoff 1.6c
refuses the kit's isolbox device in the schematic and in our extracted netlist (the 'tool:'
row lna_core_isolbox in signoff/pending). The drawing script therefore declares its isolbox,
and the merge adds both junctions to build/rf/lna_core.spice as capacitors at the kit's diode
model value for the drawn size and the core's operating point, taking the largest corner
(layout/isolbox.py, with its bias table layout/isolbox_bias.toml). The isolbox bench of
signoff/lna_core.toml holds those capacitors to the kit's own isolbox at every corner, and the
gate_resistance bench holds M1's six cells at the RF model's 7.9 ohm of gate resistance.
lna_bias declares M2R's isolbox the same way (lna_bias_isolbox in signoff/pending).

## The model

The model bench builds the Verilog-A model at each corner and mismatch sample from one run of
the extracted whole circuit (benches/model_die.sp). trivane/die.py flattens trivane_rf with a
0 V meter in every block pin on out, so each .ac gives the whole circuit's gain and the
current into each block at once. Sixteen runs (one a code, detector off) and one with the
detector on give the bank's capacitance and Q at each code, filed under the code at the bank's
own pins, the detector's input admittance, Rq, the mixer and wiring, and the core's gm, input
network and drain admittance from a fit over the codes. Every figure is taken at 2.402, 2.44
and 2.480 GHz and interpolated between them, and the model's gain is compared with the same
run's transistors at 2.402, 2.42, 2.44, 2.46 and 2.480 GHz. A sample's block figures and its
check therefore share one mismatch draw. The comparator's threshold and the detector's slope
come from their own short decks at the swing of the run's best code, and the code search runs
on the model with tune_ctrl in d_cosim.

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
| benches/ | the calibrate, model, threshold, strong-signal, compression, stability, bias, detector, isolbox, gate-resistance and bank-level decks; benches/blocks/ holds each block's own testbenches |
| rtl/, tb/ | tune_ctrl.sv, its one-vector d_cosim wrapper, the self-checking Icarus bench with its behavioural gain and comparator model, and the reset test |
| flow/ | the ORFS configuration, SDC and the script that runs the flow and prints route violations and slack at the slow and fast corners |
| trivane/ | Python: gm/ID tables, ngspice and Touchstone readers, the RF measures, the calibrate, model, threshold, detector, strong-signal, compression, isolbox, gate-resistance and bank-level benches, the flattened netlist of the model bench, the datasheet and the CI CPU table |
| layout/ | the gdstk drawing scripts of the five blocks, the PCell loader, the merge of the extracted fingers into the drawn devices with the isolbox junctions, the own LU.b and wide-line measure, the layout pictures |
| signoff/ | trivane.toml and the five block configurations, the locked limits and pending |
| doc/ | datasheet, design review, design failures, crossings, resistance and CI CPU |
| tests/ | pytest, with its inputs in tests/cases/, and the planted faults in tests/faults/ |
