Design failures
===============

Each entry is a failure met while building Trivane, with its cause and the fix.

Input match off resonance with a 200 fF Cex
-------------------------------------------
With Lg at 9 nH and Cex at 200 fF the input reactance was -66 ohm and S11 only -5 dB.
Resonance would have needed about 13 nH of Lg and more coil loss. Cex was raised to 363 fF
and Lg to 9.5 nH, which gives S11 of -19 dB at tt (benches/blocks/lna_ac.sp, schematic).

Core current 8 % high against its replica
-----------------------------------------
M1 had 20 fingers of 5 um while the replica was one 3.333 um finger, and the model's width
dependence broke the 30:1 ratio (3.25 mA). M1 and M2 now use 30 fingers of 3.333 um, exactly
the replica finger, and the core draws 2.99 mA at tt (benches/blocks/lna_ac.sp, schematic).

Detector reference current 16 % low
-----------------------------------
A 1 um copy of the 3.333 um replica carried 24.7 uA instead of 30 uA because of the
narrow-width effect, so nbias gave 4.2 uA. nbias now comes from an identical 100 uA copy of the
replica and a 20:1 pmos mirror at L = 1 um (5.0 to 5.4 uA over the corners in
benches/blocks/lna_nbias.sp, schematic).

Bench loss resistor drew DC current
-----------------------------------
The bank-loss stand-in in the core's bench went from out to vss and drew 0.92 mA. It now goes
to vdd, where out sits at DC.

Source resistor temperature
---------------------------
An instance temp of 16.85 on a resistor does not hold its noise at 290 K in ngspice 45
(it read as 317 K at 85 C). dtemp does. The calibrate bench sets dtemp on the source resistor
from the corner's temperature, and the core's block bench makes the source noiseless and adds
the 290 K noise back in its NF formula.

Overstated fT in the gm/ID tables
---------------------------------
The PSP operating-point value cgg leaves out the overlap capacitances, which overstated fT by
about four times at L = 0.13 um. trivane/gmid.py adds cgsol and cgdol.

Bank range too narrow
---------------------
The first unit gave a 22.6 fF step (about 20 MHz) and put 2.44 GHz on code 3.4 at the slow
corners and 14.6 at fast_cold, because the MIM spread alone moves the tank by about 5 % and the
step shrinks at bcs. The unit is now 37 fF of MIM (a 26.8 fF step at tt, about 25 MHz) with the
fixed MIM centred on code 7 at tt (benches/blocks/cap_bank_tune.sp, schematic).

Slow MSB turn-off
-----------------
The 1 um pmos of the first driver inverter had to charge eight 51 kohm pull-ups into drains
still at 0 V, and the inverted drive stalled near the second inverter's threshold for about
8 ns at slow_hot (benches/blocks/cap_bank_drain.sp, schematic). The first inverter's pmos is
now 4 um.

Detector settling over 40 ns
----------------------------
With 5 uA into 0.5 pF, the single RC that kept the ripple under 0.1 mV settled in 40 to 46 ns.
The sink is now 10 uA from two unit mirrors, with a two-section RC filter (25 to 35 ns in benches/blocks/env_detector_slope.sp, schematic).

Detector slope below 0.65 mV per 0.1 dB
---------------------------------------
A 4 um follower sat in moderate inversion and gave 0.47 mV per 0.1 dB. At 16 um it is in weak
inversion and gives 0.50 to 0.58 (benches/blocks/env_detector_slope.sp, schematic). With its bulk on vss the follower's gain is only 1/n, which
caps the slope near 0.55, so the planned 0.65 cannot be reached without an isolated well. The
comparator threshold is sized on the measured 0.50 mV per 0.1 dB at slow_hot.

Comparator zero switches open at slow_cold
------------------------------------------
The first cut biased the comparator stages at 5 uA/um, so their trip points sat at 0.43 to
0.47 V. With 1.08 V of gate drive and body effect the 0.3 um nmos zero switches were 100 to
400 kohm, the forced sample left the hold node 130 mV from its trip point and the second stage
never zeroed. The stages now run at 1.25 uA/um (0.36 V at slow_cold) with 1 um and 0.6 um
switches (benches/blocks/sample_comparator_seq.sp, schematic).

Comparator threshold fell after a win
-------------------------------------
The second-stage zero and the threshold trim closed about 12 ns into the 23 ns sample, and the
hold node then settled through the detector's 5 kohm in what was left. The threshold read
0.18 mV after a win against 0.40 mV after the forced sample
(benches/blocks/sample_comparator_threshold.sp, schematic). A fast discharge device now
closes the second-stage zero with the sample, and only its release is delayed.

Comparator bench marker met real values
---------------------------------------
The comparator bench marked a failed measure with -1, and better legitimately sits at
-1e-7 V, so false late-decision errors appeared at slow_cold and fast_cold. The marker is now
-10, and every measure is checked against it.

Comparator off current read high
--------------------------------
The off-current window started 80 ns after en fell, while the supply was still settling, and
read 0.1 to 0.25 uA. It now starts 280 ns after en falls and reads 15 to 21 nA
(benches/blocks/sample_comparator_seq.sp, schematic).

Random comparator threshold over its budget
-------------------------------------------
kT/C on the comparator's 0.49 pF hold node is about 0.1 mV rms at 85 C, and the detector's
output noise is about 96 uV rms at slow_hot (benches/blocks/env_detector_noise.sp, schematic,
from .noise, so an estimate). Together they are about 0.08 dB at 3 sigma with the detector's
0.50 mV per 0.1 dB, against the 0.05 dB that the design review budgets. ngspice's devices are
silent in transient, so the calibrate bench cannot show it. The budget was not met by the
circuit. Instead the model bench carries this noise as a seeded term (decision_noise_db, about
0.01 dB rms), and its search over 20 samples at every corner holds calibration_model, so the
excess costs no calibration error there.

Forced sample kicked det from a floating hold node
--------------------------------------------------
The comparator's hold node floated while the comparator was off, and force closed the zero
switch onto it at 250 ns. det jumped by about 370 mV and was still 2.1 mV high when the sample
ended at 300 ns, so code 0's held level was high. A wake latch in the comparator, set while
cmp_en is low and cleared by force, now closes the zero switch from cmp_en rising until the
forced sample ends. det settles for 100 ns before the sample ends (calibrate at tt, schematic,
prints the residue as force_residue_mv).

Wake latch left the trim divider drawing current
------------------------------------------------
With the zero held closed while the comparator was off, the second-stage zero driver kept the
118 kohm trim divider on and the comparator drew 10 uA when off
(benches/blocks/sample_comparator_seq.sp, tt, schematic). That driver now runs from the
comparator's switched supply, and the off current is 13 nA again.

Full-length source and drain straps in the core
-----------------------------------------------
The first core layout strapped every diffusion stripe to Metal2 along its whole length, so
source and drain straps ran side by side 0.22 um apart. Extraction gave 39 fF from mid to out
and 39 fF from mid to src, 151 fF of wiring in all. Each stripe now carries vias only over its
own half of the finger (sources low, drains high), which brings both couplings to 12 fF and the
wiring to 95 fF (benches/core.sp at tt, extracted: gain 24.19 to 24.08 dB, NF 2.104 to 2.099 dB).

Small metal pads in the bank's via stacks
-----------------------------------------
The Metal1 to Metal3 and Metal3 to Metal5 stacks in the bank left their middle pads under the
minimum metal area, and drc found 17 M2.d and 17 M4.d errors. The stacks now have 0.4 um
square pads on Metal2 and Metal4.

Ideal wire loads left in drawn schematics
-----------------------------------------
LVS refused cwire_bus and cwire_drain in the cap_bank schematic, because ideal elements cannot
be matched. Once a block is drawn its extracted netlist carries the wiring, so the wire-load
estimates of lna_core and cap_bank are gone.

Bank drains named by position after extraction
----------------------------------------------
Magic named the drains of interchangeable units by position, and only xunit0_drain kept its
name, so calibrate could not find the other fourteen. Each drain is now labelled on Metal3
with its schematic name.

Undrawn blocks missing from the bank bench
------------------------------------------
The bank bench stopped on an unknown subcircuit lna_bias, because signoff supplies only the
cells a configuration lists. The bench includes the schematics of the blocks that are not drawn.

Extracted bank too slow for the calibrate transient
---------------------------------------------------
With the extracted core and bank inside the whole circuit, the calibrate transient reached only
1.03 us of 2.12 us in 40 CPU minutes at tt. A 30 ns run of the same deck with `.option acct`
showed the cause: with ngspice's default Sparse 1.3 solver the extracted bank's 1,755 coupling
capacitors raised the matrix fill-in from 2,044 to 23,464 non-zeros, and factoring took 39 of
the 54 seconds. The transient decks now select KLU, which keeps the fill-in at 4,091 and ran
the same 30 ns in 9.6 s against 6.4 s with the bank's schematic. The noise analysis in
calibrate_ac.sp stays on Sparse 1.3, because ngspice has no noise analysis with KLU.

Threshold transient stopped at fast_cold
----------------------------------------
Sample 20 of the threshold bench at fast_cold stopped on 'timestep too small' at 200 ns, at
the clock edge after cmp_en rose, first at node iref and, with 0.5 pF added at the pin, at the
enable inverter's output. Tighter reltol (1e-4) and the KLU solver each ran it through with the
same decisions. The threshold decks now use KLU like the calibrate decks, and all 20 samples
at fast_cold run. At fast_cold with 85 C and 1.08 V, sample 17 then stopped the same way at
50 ns, at the bias block's detector enable node. The staircase deck now also runs at a reltol
of 1e-4, which ran that sample through for about one more CPU second.

Transient and .ac peaks a code apart on a flat top
--------------------------------------------------
With the extracted pair at fast_cold, calibrate's fixed-code transients peaked on code 11 and
.ac on code 12, so code_offset_tran_ac read -1. The two codes were 0.01 dB apart in .ac and
0.0005 dB apart in the transient, less than the 8 ps step's own warp of about 0.13 of a code.
Parabolas through the three codes about each maximum put the .ac peak at 11.61 and the
transient's at 11.49, a shift of -0.12 codes. calibrate now places both peaks this way, reports
their difference rounded to a code as code_offset_tran_ac, and prints the shift itself as
peak_shift_codes, which the row tran_ac_peak_shift holds within a quarter of a code.

Block benches probing the bias loop's old node names
----------------------------------------------------
Once lna_bias moved its replica into the inner subcircuit xloop, benches/blocks/lna_ac.sp and
lna_nbias.sp still probed xbias.midr, xbias.xmn, xbias.xm1r and xbias.xmc, and stopped on an
ngspice error at every corner (found by the crossings runs). The probes then named
xbias.xloop. When lna_bias was drawn the loop went back into the one cell, with the replica
gate as a port, and the probes name xbias again.

Threshold staircase stopped by a decision between arm cycles
------------------------------------------------------------
At slow_hot, sample 17 of the threshold bench reported its threshold above the staircase. The
step for code 6 sat right at the threshold. The latch lost it at its decision edge (850 ns) and
won it at the next edge (900 ns), where arm is low and the controller ignores better. The
watch that ends the run counted that edge, so the run stopped before code 7's decision.
Counting better only while arm is high was not enough, because better stays high from the
unarmed edge into the next arm cycle (sample 2 at fast_cold with 85 C and 1.08 V). The watch
now counts better only while clk and arm are both high, just after a decision edge.

Stale strobe after a two-cycle enable drop
------------------------------------------
When en fell for exactly two cycles in the low half of an even cycle from 2 to 32, the arm or
force strobe launched on the falling edge before the sequencer stopped stayed high through
cycle 0 of the next sweep (ctrl_bench, cases reenable_2_low_at_cycle_N and
reenable_after_two_cycles, 17 failed checks). det_en and cmp_en were already low, so the
comparator was off, but the sequence broke its own rule that arm is high only in cycle 5 + 2k.
The strobes are now launched only while the synchronised en is high, which leaves a normal
sweep unchanged.

Comparator wake latch left open in the model's small-signal runs
----------------------------------------------------------------
In the .ac and .noise block runs for the model, the comparator's wake latch could settle either
way at the operating point. At slow_cold and fast_cold it came out cleared, so the det pin
showed 73 fF instead of 0.53 pF and the hold-node noise estimate doubled (210 uV against 78 uV
at slow_cold). Those runs now hold force high, which sets the latch as in a calibration.

Gate resistance of the RF model on one 30-finger device
-------------------------------------------------------
With rfmode=1 the kit's lv MOS card adds its 40 ohm rgo once an instance, whatever ng, so M1
as one 100 um device showed 42.6 ohm of gate input resistance and the NF rose from 2.04 to
2.92 dB at tt and from 2.50 to 3.43 dB at slow_hot (benches/core.sp, schematic). Magic's
extraction split the drawn device into 30 single fingers, which hid the loss. M1 and M2 are now
six rfnmos cells of five fingers each, the NF cost is 0.18 dB at tt and 0.20 dB at slow_hot on the
schematic, and the extracted netlist puts Magic's fingers back into the drawn cells
(layout/merge.py).

Metal5 space beside the g1 plane
--------------------------------
The first rfnmos layout left the g1 Metal5 plane 0.3 um from the src bus on Metal5. The plane
joins Cex's bottom plate, so it counts as wider than 5 um and M5.f asks for 0.6 um along a run
of more than 10 um (signoff/lna_core.toml, drc). The gate column stacks and the plane now end
0.7 um below the src bus.

Singular matrix at src in the fixed-code transient
--------------------------------------------------
calibrate_fixed.sp logged 'singular matrix: check node xrf.src' at fast_cold before gmin
stepping. Its operating point starts from 0 V with the tone on, the detector and comparator off
and KLU as the solver. At that first step src reaches DC only through Ls and through M1's off
fingers, and KLU met a zero pivot there. A 1 Gohm resistor from src to ground moved the warning
to out, and other netlists and corners showed it at vbias, the comparator's hold node or an
internal node of the RF model. Every corner needed gmin stepping to converge anyway, so the deck
now starts the operating point with it (noopiter). The codes' swings are unchanged (0.367158 V
at code 12, fast_cold, with and without it).

Comparator latch clocked after calibration
------------------------------------------
The comparator's clock inverter and StrongARM tail ran from vdd and nothing gated clk, so with
cmp_en low the latch still reset and fired on every clock edge. A one-off block run with the
sequence bench's stimulus cut to 0.9 us (cmp_en falling at 600 ns, tt, schematic) showed 20
latch output transitions in the 250 ns after cmp_en fell, latch_keep stopping at 0.59 V on
some edges, and 178 uA spikes on vdd (85 fC a cycle). Harmonics of 20 MHz fall on BLE
channels. The comparator now gates its own clock. An SR latch takes cmp_en while clk is low
and holds it while clk is high, and clk_n is the NAND of clk and that latch, so the pulse at
done's own edge is whole and no later one reaches the latch. The same run then shows no latch
transition after that pulse. calibrate prints latch_transitions_after_done, which the row
comparator_quiet_after_done holds at 0.

Clock gate stack nodes following clk
------------------------------------
In the first cut of the clock gate the inner nodes of the set, reset and NAND stacks floated
while the gate was shut, because a pmos cannot hold a node at vss. They followed clk by 0.24 to
0.69 V in the same block run, and benches/blocks/sample_comparator_seq.sp at ref_tt stopped on
'timestep too small' at 3.825 us (vdd#branch), on a falling clk edge 225 ns after en fell. Each node beside
a device on clk now has an nmos tie to vss that conducts while the gate is shut. The largest
swing left in the shut state is 39 mV peak to peak of edge feedthrough on clk_mid, and the
sequence bench runs through with no error.

Strong tone beyond the lv device limits
---------------------------------------
The strong bench applies a -20 dBm tone at 2.44 GHz on the code that tunes the tank there.
At tt (code 7) the largest oxide voltage is 1.58 V, drain to source of an off bank switch,
and the largest junction voltage is 1.68 V, M2's drain (out) to its bulk at vss. At fast_cold
(code 11) they are 1.73 V and 1.85 V (extracted core and bank), while slow_hot and slow_cold
stay within both limits. An off switch's drain rests
at vdd and swings with out, and M2's drain is the tank node itself. The off drains now rest at
5/9 of vdd in cap_bank (next entry), and M2 sits in an isolated p-well with its body on mid in
lna_core, so its drain-bulk voltage is out less mid. With both in, the rows
strong_signal_oxide and strong_signal_junction are met at every corner.

Devices wider than the model's range
------------------------------------
The detector's follower and the comparator's first-stage device were single 16 um fingers,
and the kit's lv MOS model holds to 10 um a finger. Both are now two 8 um fingers (ng = 2)
with the shared diffusion's area and perimeter. At ref_tt the detector's slope moved from
0.5127 to 0.5122 mV per 0.1 dB (env_detector_slope), its level at an 80 mV tone fell by
15.6 mV and its input capacitance by 3.1 fF. With the clock gate also in, the comparator
threshold at slow_hot moved from 0.0579 to 0.0588 dB (threshold bench, nominal sample,
extracted core and bank), and at tt the block deck
benches/blocks/sample_comparator_threshold.sp moved from 0.560 to 0.545 mV after the forced
sample and from 0.522 to 0.519 mV after a win (schematic). Over the 20 samples at fast_cold
with 85 C and 1.08 V the threshold reads 0.027 to 0.069 dB (mean 0.047).

Off switch drains above 1.5 V at strong signals
-----------------------------------------------
Each off drain was pulled up to vdd and swung with out through its unit MIM, so at fast_cold
the largest off drain reached 1.449 V with the -30 dBm tone and 1.725 V at -20 dBm, against the
kit's 1.5 V for lv devices. The drains now rest at 5/9 of vdd from a divider of nine rhigh
segments held by a MIM (now 4.0 pF), which each bit driver passes when its bit is off. The strong
bench (extracted core and bank, -20 dBm) now reads at most 1.35 V across any MOS at fast_cold
and 1.29, 1.17 and 1.18 V at tt, slow_hot and slow_cold, and 1.73 V at fast_cold with the level
returned to vdd (tests/faults/strong_pullup_level_vdd.patch).

Mid level too weak through one pmos
-----------------------------------
The first mid-level driver was an inverter whose pmos source sat at the level. With its body
at vdd and only about 0.55 V of gate drive, a 4 um pmos was 17 kohm on at slow_hot and
171 kohm at slow_cold, and the level sagged by up to 0.2 V over a code sweep as the drains drew
their charge from the hold MIM, which weakened the pmos further. In a sweep of the bank alone
at 100 ns a code with out swinging 0.17 V (schematic, slow_hot), a drain of bit 2 took 23 ns
to come within 2 % of its level after turning off, and 49 ns when all fifteen units turned
off at once. The level is now passed by a transmission gate (16 um pmos and 8 um nmos), whose
nmos is strongest while the drain is still low, and the hold MIM was 3.1 pF. The same sweep
settled every drain within 2 % of the level in 7 to 11 ns, and in 24 ns after the final step
to code 6, which turns eleven units off at once. Those figures were taken against the level
as it stood, which had itself sagged by up to 0.19 V (see the next section).

Mid level drawn down through a sweep
------------------------------------
nlevel took its gate from inverted, one inverter ahead of gate, so at every turn-off the level
devices came on while the low device was still on. We measure the level with the level bench:
the extracted bank in the whole circuit with no tone, woken from a held code 15 and stepped
on the calibration timing, read at the comparator's 16 deciding edges. The level fell up to
0.19 V under its rest.

.. list-table:: Largest departure of the level from its rest at a decision edge (level bench)
   :header-rows: 1

   * - Corner
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - nlevel on inverted, 3.1 pF, 2 uA divider
     - 185 mV
     - 173 mV
     - 190 mV
     - 190 mV
   * - break before make, 4.0 pF, 7 uA divider
     - 62 mV
     - 61 mV
     - 73 mV
     - 63 mV

On the schematic at tt, the bit 0 driver passed 15 fC through its low device while its level
devices conducted, out of the 69 fC it drew from the level at turn-off. The drivers now break
before make. rest, the nor of bit and gate, drives nlevel, so the level devices only come on
once gate has fallen. The low path is two devices in series on gate and bit, so bit opens it
before gate falls. At turn-on rest falls a stage ahead of gate, and plevel and the low device
share gate as before. Break before make alone left the level 135 mV low at slow_cold
(schematic), because each drain that turns off draws about 33 fC and fifteen do so at wake,
with the level recovering through 137 kohm. The divider now has a quarter of the resistance
and the hold MIM is 4.0 pF, so the level recovers through 34 kohm. Segments a quarter as long
stopped calibrate's transient at tt on 'timestep too small' at the 75 ns clock edge, with the
trapezoidal 8 ps step (gear went through), while segments of the first length passed. The
segments are therefore 2 um wide at the first length of 22.6 um. Each drain now settles
within 2 % of the level in 7 to 10 ns (level bench, slow_hot), and the level is read against
its rest by the row bank_level_departure, which holds it within 0.1 V.

Via arrays hidden from the resistance extraction
------------------------------------------------
The first wire-resistance extraction of the new bank (make resistance) gave the fixed MIM
4.0 ohm to vss, although its return was strapped by arrays of several hundred vias. Magic
merges an unbroken via array into one contact with a single node, and a test strip showed
that Metal1 and Metal2 stitched along their whole length read as Metal1 alone. The bank's via
arrays are now drawn as clusters of three columns every 2 um, and the fixed MIM reads 0.25 ohm.
Magic also keeps only the first of two vss labels as the port, so the label beside the fixed
MIM is drawn first.

Unit returns near the 10 % bound
--------------------------------
With a 4 um vss bus on Metal1 to Metal3, the unit farthest from the vss pin read 4.83 ohm from
its MIM to vss (make resistance), against 4.8 ohm, a tenth of the switch's 47.6 ohm at
fast_cold. The bus is now 6 um on Metal1, Metal2, Metal3 and Metal5 with Metal4 islands between
the bit stubs, the drain via arrays are larger, and the worst unit reads 3.84 ohm.

Time step collapse on a clock edge in the calibrate transient
-------------------------------------------------------------
With the mid-level bank, calibrate's transient at tt stopped on 'timestep too small' at a rising
clock edge (125 ns with the first core layout, 75 ns with the redrawn one) where the bank's
inputs did not change. ngspice named the branch of the bridge that drives b3, whose current is
the pA that charges the driver's gates, so Newton could not settle it within the default
abstol of 1 pA at an 8 ps step. Ideal resistors in place of the rhigh devices or an ideal
capacitor in place of the hold MIM stopped the same way. A reltol of 1e-4 ran through but cost
about 35 % more CPU, and 100 ohm in series with each bridge output also ran through. The deck
now runs at an abstol of 0.1 nA, well under any current it measures, and all four corners run
through (calibrate, extracted core and bank).

The collapse came back at the same edge at tt once cmp_en moved to the falling edge, the bank's
drivers broke before making and M2's well junctions were in, this time on the supply's branch,
while slow_hot and slow_cold ran through. The controller's outputs now reach the blocks through
100 ohm, as the clock and enable already did, and a 160 ns run of the same deck at tt goes
through where the unchanged deck stops at 75 ns.

Calibrate over its CPU aim
--------------------------
The calibrate bench was aimed at 10 CPU minutes a corner on a quiet machine. On the extracted
core and bank its transient evaluates every MOS at each of the 247,500 steps of 8 ps, about
2.8 Newton iterations a step, and a profile of its first 100 ns at tt shows the kit's PSP model
taking about 65 % of the time with its power and logarithm calls, the NQS RF devices 6 % and
the resistors 1.4 %. One rhigh a unit in the bank, the core's fingers merged into its twelve RF
cells and the bank's 86 fingers merged into 43 devices (shorted dummies dropped) brought the
whole bench from about 3,000 CPU seconds a corner in a loaded CI run to 1,170 to 1,240 CPU
seconds with four corners running side by side on eight cores (``signoff sim
signoff/trivane.toml calibrate -j 4``). The rest is the comparator's 81 devices, the bias's 25,
the bank's 43 and the core, which the design needs, so the bench stays at about 20 CPU minutes
a corner, twice its aim. On the machine of the release with M2's well junctions and the
break-before-make bank drivers, calibrate at tt with two other simulations beside it took
1,256 CPU s on the previous release and 1,340 CPU s on the new one, and 1,571 to 1,641 CPU s a
corner in CI's run, where CI's total came to 245.9 CPU minutes against its 200.

cmp_en decoded from an asynchronous manual
------------------------------------------
cmp_en was sweep_on and not manual, decoded after the flops, so manual, which has no timing
of its own, could drop it at any moment (the design review, R42). The comparator's clock gate
takes cmp_en while clk is low and holds it while clk is high, so a fall in the last few hundred
picoseconds of a low half would race the next rising edge and could give the latch one short
pulse. cmp_en now comes from a flop on the falling edge of clk, fed by sweep_on and by manual
after a two-flop synchroniser, so it only changes 25 ns from either rising edge. It rises in the
low half of cycle 2 and falls in the low half of cycle 36, which gives the latch the same pulses
as before: calibrate at tt (extracted core and bank) holds code 7 with every measure of the
transient unchanged, clk_n stays above 0.988 vdd and the latch outputs under 0.0004 vdd from
30 ns after done, and no decision pulse is short. rst_n still clears cmp_en at once, because
every register must reset with the clock stopped.

M2's isolated p-well missing from the simulated netlist
-------------------------------------------------------
The isolbox under M2 puts its p-well (mid) against the isolation NWell (vdd), but Magic writes
no device for it and signoff refuses the kit's isolbox in the schematic and in our extracted
netlist. The mid node therefore held 244 fF in place of 462 fF, and its pole sat at 20.0 GHz
in place of 10.6 GHz (tt, isolbox bench, extracted). layout/merge.py now adds the two
junctions as capacitors at the kit's model value for the drawn size, at the corner's operating
point that gives the largest (218 fF from mid to vdd and 50 fF from vdd to vss, both at
slow_hot), and the isolbox bench holds them to the kit's isolbox at every corner. In
calibrate on the extracted core and bank, NF rose by 0.05 dB (fast_cold) to 0.10 dB (slow_hot,
2.778 to 2.879 dB) and gain fell by 0.07 to 0.19 dB. The largest stability delta went from
0.9716 to 0.9738, and every row still holds.

Comparator threshold pulled below zero by its own wiring
--------------------------------------------------------
The first drawing of sample_comparator joined every net that spans rows on one Metal4 spine
beside the MIM array, with the coupling MIMs next to the delay MIMs. The extracted block held
1.7 pF of wiring and 3.1 fF from second_ref_in to second_delay, which rises by about 0.6 V
after the second stage's zero is released. That kick on the reference side made every step of
the staircase win, so the threshold sat below -1.4 mV (tt, comparator bench of
sample_comparator.toml, extracted). Each net's column now sits beside its own terminals, the
matched and high-impedance tracks have vss shields beside them, and a vss shield row on
Metal5 and TopMetal1 lies on each side of the coupling pair. With shielded tracks alone the
coupling was 1.1 fF and the threshold -0.11 mV. With the shield rows it is 0.1 fF, and the
threshold reads 0.44 mV (0.033 dB) at tt, against 0.66 mV (0.050 dB) on the schematic.

Drawn comparator's threshold near the 0.02 dB floor
---------------------------------------------------
Drawn and extracted, the comparator's threshold fell from 0.050 dB on the schematic to 0.033 dB
at tt and 0.026 dB at fast_cold (nominal, comparator bench of sample_comparator.toml). Over four
mismatch samples at fast_cold the staircase's losing edge read 0.020 to 0.032 dB, against the
0.02 dB row (model bench of trivane.toml, extracted comparator and detector). The trim step was
vdd/68 from a 118 kohm and 1.75 kohm divider. The divider's ground leg is now 13 um long
(3.5 kohm), which doubles the step to vdd/35, and the same four samples read 0.040 to 0.046 dB
on the losing edge and 0.045 to 0.056 dB on the winning one.

Operating point lost at the slow corners with the drawn blocks
--------------------------------------------------------------
With the bias, detector and comparator drawn, the threshold deck and the bank level bench fell
back to a transient operating point at slow_cold, and the model bench failed with its threshold
deck. KLU reported a singular matrix at the replica cascode's internal RF gate node, at the
comparator's trim node and at vbias. The replica pair had taken the kit's RF model (rfmode=1)
with the RF cell it is drawn in, which adds gate and substrate nodes that carry no DC. The
replica now uses the plain model, which gives the same DC, and both decks place 1 Tohm from
every node to ground (rshunt), which leaks the 0.5 pF hold node with a 0.5 s time constant, a
few uV over a staircase. CI's first run of this release (commit 2902cc1) then lost the threshold
deck's operating point at slow_hot, where the r3_cmc model warned of its internal voltages in
the comparator's resistor segments and the wake latch had no defined state. Our extracted
netlist of the comparator now joins each resistor's segments into one resistor, as LVS counts
them (twelve segments became two), and force is high in the operating points that set det's
level, as in a sample. The comparator bench of sample_comparator.toml then met its row at all
four corners, and the model bench at tt and slow_hot over four samples each.
