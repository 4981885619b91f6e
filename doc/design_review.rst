Design review
=============

The plan was reviewed before design work by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the controller's
sequence, and the CPU time of the longest run). Each finding below is folded into
the design. The last column says what covers it today.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Trapezoidal integration at a 25 ps step answers the 2.44 GHz tone as if it were at 2.470 GHz, so the
       transistor search keeps a code about 30 MHz high (0.53 dB off at slow_hot).
     - serious
     - The calibrate transient holds the step at 8 ps. Once a corner, fixed-code transients about the
       .ac peak must peak on the same code.
     - calibrate prints code_offset_tran_ac, held to 0 by the row tran_ac_code_offset at every corner,
       and the shift between the two peaks placed between codes, held within a quarter of a code
       by the row tran_ac_peak_shift.
   * - R2
     - With the coil alone the loaded Q is near 9 and the gain about 30 dB, so the tone swings out by
       0.4 V and the off switch drains pass 1.5 V at fast_cold.
     - serious
     - An rppd Rq across Ld sets the loaded Q to about 5 and the gain to 22 to 25 dB at tt.
     - calibrate at fast_cold (gain, ripple) and switch_drain_max_v, held to 1.5 V by the row
       switch_drain_voltage at every corner.
   * - R3
     - A comparator window set in mV at tt is up to 0.5 dB at slow_hot, where the detector is square-law,
       so the held code ratchets past the peak.
     - serious
     - The threshold is budgeted in dB at slow_hot, the detector is DC coupled so it stays out of square
       law, and the model converts each sample's offset with that corner's detector slope.
     - calibration at slow_hot on transistors (met, code 4 held and best). The comparator's designed
       threshold is 0.40 to 0.53 mV in benches/blocks/sample_comparator_threshold.sp (schematic, block
       bench outside CI), 0.08 to 0.10 dB with the detector's 0.50 mV per 0.1 dB at slow_hot.
       calibration_model runs the search on the model over 20 mismatch samples at every corner.
   * - R4
     - kT/C noise of an AC-coupled follower gate and the 2.44 GHz ripple on the hold node were left out
       of the comparator budget.
     - serious
     - A DC-coupled follower has no floating gate. An RC pole after the follower filters the ripple.
       Detector noise is estimated from .noise and stated as an estimate.
     - benches/blocks/env_detector_noise.sp (block bench, outside CI) estimates about 0.08 dB at
       3 sigma at slow_hot with the hold node's kT/C, over the 0.05 dB budget. The model bench
       now sizes its seeded noise from .noise of the detector loaded by the comparator's sampling
       capacitance, and kT/C of that capacitance, an estimate of 0.0157 dB rms (0.047 dB at
       3 sigma) at slow_hot. The search over mismatch carries it in calibration_model.
   * - R5
     - Rows that the specification calls extracted would be judged on the schematic.
     - serious
     - Once drawn, lna_core and cap_bank get layout keys in signoff/trivane.toml so every bench
       simulates their extracted netlists.
     - Done: calibrate, stability, bias_loop, threshold and model simulate the extracted core and
       bank, and the README and datasheet label each figure's source.
   * - R6
     - A model fitted to the whole circuit's sweep and compared with that same sweep cannot fail.
     - serious
     - The model takes its parameters from block runs and is compared with a whole-circuit .ac run
       that the fit never saw.
     - model_agreement at every corner, at nominal, and model_agreement_samples over the 20
       samples, and the planted fault tests/faults/circuit_model_bank_bits_crossed.patch. Since
       R27 the block figures come from the same run as the whole-circuit check, read through
       0 V meters at the blocks' pins, and the bank's figures are filed under the code at the
       bank's own pins, so crossed bits still read about 2 dB apart (tt, nominal).
   * - R7
     - If the sampling switch opens after the next code reaches the bank, the held level is tens of mV
       high and no later code can beat it.
     - minor
     - The controller launches arm and force on falling edges and changes the code on rising edges, so
       the sampling switch always opens 25 ns before the next code.
     - calibrate at every corner (calibration rows).
   * - R8
     - Rb (Cin + Cgs) of 45 ns leaves the gate 4.9 mV low when code 0 is sampled.
     - minor
     - Rb (Cin + Cgs) under 25 ns.
     - calibrate prints gate_error_cycle5_mv, held to 1 mV by the row bias_settling.
   * - R9
     - Bank pull-ups to vdd draw 0.16 mA with three bits on.
     - minor
     - Each pull-up is fed from its bit's inverted drive.
     - supply_current at tt.
   * - R10
     - Switch-off capacitance shrinks the effective step, so the bank misses 2.44 GHz at fast_cold.
     - minor
     - Units and the fixed MIM are sized on the effective step at bcs and wcs, with a branch Q of 20.
     - calibrate prints the chosen code at every corner, held between 2 and 13 by the row
       chosen_code_range.

Review of the first cut
-----------------------

The first cut on transistors was reviewed in the same way, and so were the plan's later
sections on the model, mismatch, the drawn blocks and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R11
     - The bias replica (M1R's gate from M2R's drain through the transmission gate) is a two-pole
       loop with its second pole at vbias, and nothing showed its phase margin.
     - serious
     - benches/bias_loop.sp breaks the loop at M1R's gate with the core's gate network as load and
       prints the phase margin and unity-gain frequency.
     - The row bias_loop_phase_margin (at least 60 degrees) at every corner, met on the schematic
       with 76 to 86 degrees. The planted fault tests/faults/circuit_bias_filter_node.patch must
       fail it.
   * - R12
     - No run drew mismatch, while the comparator's threshold is where matching matters.
     - serious
     - A threshold bench prints the threshold in dB of the tone for each fixed-seed sample.
     - The row comparator_threshold, 20 samples at every corner, window 0.02 to 0.15 dB, met on
       the extracted pair with 0.028 to 0.080 dB. The row comparator_threshold_hot_low_supply
       repeats it at fast_cold with 85 C and 1.08 V, where the crossings put the detector's
       slope lowest. comparator_threshold now reads the model bench's figure, so the deck runs
       once a sample.
   * - R13
     - The forced sample started from a floating hold node and kicked det by 370 mV, leaving it
       2.1 mV high when the sample ended.
     - serious
     - A wake latch closes the zero switch from cmp_en rising until the forced sample ends, so det
       has settled for 100 ns when the sample ends.
     - calibrate prints force_residue_mv, held within 0.5 mV by the row forced_sample_residue at
       every corner. At tt it went from 2.42 mV to 0.013 mV (schematic).
   * - R14
     - A multi-bit code change spikes the tank, and only one unit per bit was watched.
     - minor
     - calibrate measures every unit's drain and prints the largest, and prints out's peak.
     - switch_drain_voltage at every corner (1.36 V at tt on the schematic, out peak 1.38 V).
   * - R15
     - delta_max (0.966) and the largest drain (1.46 V) had thin margins before extraction.
     - minor
     - Both are read again on the extracted core and bank, and a miss changes the design.
     - rollett_delta and switch_drain_voltage on the extracted pair in signoff/trivane.toml. The
       largest drain is 1.493 V at fast_cold (1.494 V on the schematic) and delta_max 0.962 at
       slow_hot (0.957), so extraction ate neither margin and the design stands.
   * - R16
     - make calibrate stopped on a fresh machine without the Python packages.
     - minor
     - make deps installs requirements.txt, and calibrate, test, layout and signoff depend on it.
     - CI from a clean clone with an empty HOME.
   * - R17
     - K and delta are written by hand while scikit-rf has them.
     - minor
     - trivane/sparams.py takes K from scikit-rf's stability factor and delta as the determinant of
       the same S-matrix.
     - tests/test_sparams.py, kept as it was, with a unilateral case added.
   * - R18
     - The model's comparator had no decision latch and never recorded a win.
     - serious
     - The model latches the decision on the rising clock edge in an XSPICE flip-flop after an
       adc_bridge, and samples on clk, arm and the latched decision, or force.
     - calibration_model at every corner.
   * - R19
     - The first threshold bench would have cost minutes a sample.
     - serious
     - The threshold deck carries no RF tone and searches in one staircase run.
     - The bench prints its CPU time, and the model bench runs its detector and staircase decks
       once a sample with the swing of its own whole-circuit run. The staircase runs with a
       1 ns step ceiling and the detector's tone deck at 16 ps, which moved no decision and the
       slope by under 0.1 %, at about a third of the earlier CPU.
   * - R20
     - bank_range would have been judged beside a core that was neither extracted nor loaded.
     - serious
     - Every configuration lists each drawn block that its benches instantiate (R49).
     - bank_range and core_noise_figure beside all five extracted blocks.
   * - R21
     - calibrate's probes inside the bank vanish once the bank is extracted.
     - serious
     - trivane/probes.py maps each unit's drain to xunitN.drain or xunitN_drain by reading the
       netlist simulated, and fails when a unit is missing.
     - tests/test_probes.py, and calibrate on the extracted bank at every corner. The
       comparator's latch and clock probes go through the same name map and hold on its
       extracted netlist, and nothing probes inside the detector or the bias.
   * - R22
     - A logic fault that keeps the best without arm could not be caught.
     - serious
     - The logic fault cuts the sweep short so code 15 is never applied.
     - controller_bench under tests/faults/logic_last_code_cycle.patch, where peak_15 holds 14.

Review of the signed-off release
--------------------------------

The release signed off with the core and bank drawn was reviewed again, with short runs at one
corner each, and so were the plan's later sections on the RF model, strong signals, the two
modes and the five drawn blocks. An entry that waits for later work says which.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R23
     - The core used the kit's plain MOS model. Its RF model gives a 100 um, 30-finger M1
       42.6 ohm of gate input resistance, and the extraction, finger by finger, hid it.
     - serious
     - M1 and M2 are six rfnmos cells each with rfmode=1, and our own extracted netlist
       (layout/merge.py) puts Magic's fingers back into the drawn cells.
     - Done. The six cells' gate resistance as the RF model holds it is 7.92 ohm at every
       corner, held by the row m1_gate_resistance (R39). NF with rfmode=1 is in the
       noise_figure and core_noise_figure rows, extracted.
   * - R24
     - An off bank switch rested at vdd and reached 1.73 V at -20 dBm at fast_cold, and M2's
       drain (out) reached 1.85 V against its bulk.
     - serious
     - The off drains rest at 5/9 of vdd from a divider in cap_bank, and M2 sits in an isolated
       p-well with its body on mid. The bank is re-centred for the larger off capacitance.
     - Done for high gain. benches/strong_ac.sp and strong_tran.sp print the largest terminal
       voltages, held by strong_signal_oxide (1.5 V) and strong_signal_junction (1.6 V) at every
       corner, with the fault tests/faults/strong_pullup_level_vdd.patch. The -10 dBm case waits
       for the lowgain mode.
   * - R25
     - The comparator's latch kept clocking after calibration.
     - serious
     - A clock gate in the comparator takes cmp_en while clk is low, so the latch clock stops
       after the pulse at done's own edge.
     - Done. calibrate prints latch_transitions_after_done, held at 0 by
       comparator_quiet_after_done at every corner. idd is read from 1.925 to 1.975 us, after
       the last latch transition at 1.850 us.
   * - R26
     - The bank's fixed MIM returned to vss through about 24 ohm that a capacitance-only
       extraction cannot see.
     - serious
     - The fixed MIM and every unit sit on a 6 um vss bus on four metals with via arrays,
       with pins at both ends. The core's src and gate feeds are strapped likewise.
     - Done. ``make resistance`` writes doc/resistance.rst: 0.25 ohm in series with the fixed
       MIM, 3.85 ohm in the worst unit against a 4.76 ohm bound, 0.44 ohm at src and 0.67 ohm in
       the gate feed, and 0.43 dB of gain at slow_hot for all of them together.
   * - R27
     - Each mismatch sample was a different die in every deck.
     - serious
     - Every gain figure of a sample comes from one netlist holding one draw.
     - Done. benches/model_die.sp runs trivane_rf flattened by trivane/die.py with a 0 V meter
       in every block pin on out, so each .ac gives the whole circuit's gain and each block's
       current at once: 16 codes with the detector off and one with it on. The core's gm,
       A_in and drain admittance come from a fit over the codes. The row
       model_agreement_samples holds the agreement within 1 dB over the 20 samples at every
       corner. The threshold keeps its own decks.
   * - R28
     - The model held its gain flat across the band.
     - serious
     - Block figures at 2.402, 2.44 and 2.480 GHz, interpolated.
     - Done. model/parameters.py interpolates every block figure quadratically in frequency,
       and the agreement is judged at 2.402, 2.42, 2.44, 2.46 and 2.480 GHz, two of them
       between the points the model was taken at. Ld's series loss stays at its 2.44 GHz value,
       as in the coil model, which at first cost 0.08 dB at the band edges.
   * - R29
     - The threshold was resolved to 0.02 dB against a window edge of 0.02 dB.
     - minor
     - The bench prints both edges of its bracket.
     - Done. The staircase steps 0.01 dB to 0.08 dB, and the rows
       comparator_threshold_losing_edge (at least 0.02 dB) and
       comparator_threshold_winning_edge (at most 0.15 dB) judge each edge over the 20 samples,
       as do the two rows at 85 C and 1.08 V.
   * - R30
     - The detector's follower and the comparator's first-stage device were 16 um fingers.
     - minor
     - Both are two 8 um fingers.
     - Done. The detector slope and the threshold moved by under 2 %. Every drawn finger is
       within 10 um: the follower and xm1 are two 8 um fingers, and the bias's widest finger
       is 4 um.
   * - R31
     - A fallback to a transient operating point passed unseen, and a missing reset of best
       passed the reset test.
     - minor
     - The log reader fails on ngspice's fallback, and the reset test reads every register of
       tune_ctrl through the hierarchy.
     - Done. tests/test_ngspice.py and tests/test_ctrl.py (a patch that removes best's reset
       is caught), and the row controller_reset_registers. The fixed-code deck's singular matrix
       at src is a zero pivot at the first step from 0 V, and the deck now starts with gmin
       stepping.
   * - R32
     - The documents reported the nominal agreement alone and named no run.
     - minor
     - Each figure names its run.
     - Done. The README's and datasheet's figures name the CI run (commit, date, command) and
       say what was simulated. The agreement is given at nominal with its spread over the 20
       samples beside it, and the threshold edges are labelled as the threshold deck's.
   * - R33
     - lowgain during a sweep would leave the tank up to 11 codes off.
     - serious
     - tune_ctrl holds the shunt off while a sweep runs (amended by R48, so manual mode keeps
       lowgain).
     - Waits for the lowgain mode.
   * - R34
     - The CI budget had no line for the new runs.
     - serious
     - Each run prints its CPU, and CI prints its total.
     - Done, and restated by R46: .ci/run prints the CPU of each step, each command bench's
       own CPU and the total, and doc/ci_cpu.rst keeps them for the release.
   * - R35
     - Faults in drawn blocks stopped reaching the simulated netlist, and drawing lna_bias closes
       the replica loop for good.
     - serious
     - A fault in a drawn block patches its drawing script and schematic together with
       build = "make layout"; replica_gate stays a port of its own.
     - Done. lna_bias carries replica_gate as a port, tied to vbias in trivane_rf, so
       benches/bias_loop.sp opens the loop on the extracted bias. The bias filter fault patches
       layout/lna_bias.py and the schematic with build = "make layout" and fails the phase
       margin row at slow_hot (47.9 degrees) and slow_cold (37.7), in a configuration cut
       down to the bias loop.
   * - R36
     - Two of the three new locked rows could not fail.
     - serious
     - The detector's figure is in dB of the tone, both step directions; the comparator's row
       is its threshold in dB behind the drawn detector.
     - Done. detector_settling reads the slower of a 1 dB step up and down, det averaged over
       tone periods and converted with the slope of the same run, and reads 33.7 ns at tt with
       one sink removed against 24.3 ns drawn. comparator_threshold_block runs the threshold
       decks behind the drawn detector. core_current holds the core at 2.7 to 3.3 mA.
   * - R37
     - lowgain's compression at -10 dBm is set by M1, which a tank shunt does not touch.
     - serious
     - A core transient from -20 to -6 dBm comes first, then a switched attenuation ahead of M1
       if M1 compresses first.
     - Waits for the lowgain mode.

Review of the RF-path work and of the open work read together
-------------------------------------------------------------

The RF-path release (six RF cells a device, the merged extraction, the comparator's clock gate
and the strong-signal rows) was reviewed with short runs of its own, and the work still open
(the modes and the three remaining layouts) was read against the plan and the budgets. Figures
below come from ``signoff sim`` runs at one corner each on the extracted core and bank unless
the entry says otherwise, and the release's CI run is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R38
     - M2's isolated p-well was in no netlist. The isolbox puts about 213 fF (tt) from mid to vdd
       and 48 fF from vdd to the substrate, so mid held 244 fF in place of 462 fF and its pole
       sat at 20.0 GHz in place of 10.6 GHz.
     - serious
     - layout/lna_core.py declares its isolbox, and layout/merge.py adds both junctions to our
       extracted netlist as capacitors at the kit's diode model value for the drawn size, at the
       operating point of the corner that gives the largest (218 fF and 50 fF, slow_hot). The
       merge fails on an isolbox drawn but not declared, or of another size, and is written for
       any drawn block, so lna_bias's M2R takes the same path. signoff 1.6c refuses the kit's
       isolbox device in lvs and pex, which the 'tool:' row lna_core_isolbox in signoff/pending
       records.
     - Done. The isolbox bench of signoff/lna_core.toml holds the merged capacitors to the
       kit's isolbox at every corner (rows isolbox_pwell_junction and
       isolbox_substrate_junction, least margin 0.37 fF at slow_hot), with the fault
       layout_isolbox_stale_bias. Tests in tests/test_isolbox.py and tests/test_merge.py. With
       the junctions in, NF rose by 0.05 to 0.10 dB and gain fell by 0.07 to 0.19 dB, and the
       largest delta went from 0.9716 to 0.9738. Every row still holds, so the design did not
       move. Figures before and after are in the README.
   * - R39
     - The gate-resistance bench had no row, so signoff never ran it, and pointing the core at
       Magic's single fingers lowered NF at tt from 2.252 to 2.205 dB with nothing failing.
     - serious
     - The gate_resistance command bench finds M1 as the core's devices on src in the netlist
       simulated and puts their rg in parallel, whatever the devices are named. The deck's own
       figure is printed as the input resistance seen through the g1 wiring.
     - Done. The row m1_gate_resistance (5 to 20 ohm) reads 7.92 ohm at every corner. The fault
       layout_core_single_fingers, which hands signoff Magic's finger-by-finger netlist, reads
       2.59 ohm and is caught. Tests in tests/test_gate_resistance.py.
   * - R40
     - short_decision_pulses had no row, and the quiet row counted crossings of 0.4 vdd on the
       latch outputs only.
     - minor
     - calibrate also prints clk_n's lowest level and the latch outputs' highest level from
       done plus 30 ns to the end of the run, as fractions of vdd.
     - Done. Rows comparator_full_decision_pulses (0), comparator_clock_high_after_done (at
       least 0.9) and comparator_latch_low_after_done (at most 0.1) at every corner. At tt they
       read 0, 0.989 and 0.0004. Tests in tests/test_calibrate.py.
   * - R41
     - A synchroniser written without a reset passed the reset test, because the clock ran for
       four cycles in reset.
     - minor
     - The reset test holds the clock still for the first 200 ns of reset and counts unknown
       registers and outputs there.
     - Done. tests/test_ctrl.py applies a deliberate no-reset patch of en_sync to a copy of
       tune_ctrl and sees 2 unknown register bits with the clock held.
   * - R42
     - cmp_en was decoded from the asynchronous manual, so manual could drop it just before a
       rising edge and give the latch a short pulse.
     - minor
     - cmp_en leaves tune_ctrl from a flop on the falling edge, and manual reaches the
       sequencer, the strobes and that flop through a two-flop synchroniser. An asynchronous
       rst_n still clears cmp_en at once, since every register must reset with the clock
       stopped. A reset within a few hundred picoseconds of a rising edge can still shorten one
       pulse, whose decision the reset throws away with best and the sequencer.
     - Done. controller_bench toggles manual in each of cycles 0 to 44 of a sweep, after done
       and with en low (227 cases, 0 failures), and checks that cmp_en changes on falling
       edges only. calibrate at tt holds the same code with every transient measure unchanged.
   * - R43
     - The off-drain level fell through a sweep (600 mV at rest, 364 mV after the last step at
       slow_cold), because each bit driver's level devices turned on before its low device
       turned off.
     - minor
     - The bit driver breaks before it makes: a NOR of bit and gate drives the level nmos, and
       the low path is two devices in series, on gate and on bit. Break-before-make alone still
       left a 135 mV droop (schematic, slow_cold), because fifteen drains charge at wake, so the
       divider carries about 7 uA (a quarter of its resistance) and the hold MIM is 4.0 pF.
     - Done. The level bench of signoff/cap_bank.toml steps the extracted bank on the
       calibration timing from a held code 15 and holds the largest departure at a decision
       edge within 0.1 V (row bank_level_departure): 62, 61, 73 and 63 mV at tt, slow_hot,
       slow_cold and fast_cold, against 185 to 191 mV with the old driver. Tests in
       tests/test_bank_level.py.
   * - R44
     - -10 dBm overstresses the bank in the only mode built, and nothing listed it.
     - serious, for the modes
     - lowgain and lowpower stand in signoff/pending as not built, with the -10 dBm figures.
       The datasheet states -20 dBm as the largest input a wake-up tolerates, and the
       compression bench gives the input 1 dB point in high gain.
     - Listed. The row compression_high_gain (at least -20 dBm) holds the high-gain 1 dB point
       at every corner. The -10 dBm rows wait for the lowgain mode.
   * - R45
     - Stale figures and comments: calibrate's CPU, the latch window, the printed supply window
       and the core's sizing comments.
     - minor
     - Brought up to date from the runs that make them.
     - Done. calibrate prints its supply window as 1.925 to 1.975 us, circuits/lna_core.spice
       gives 7.9 ohm, 0.10 dB, a 10.6 GHz mid pole and 133 fF (schematic) or 160 fF
       (extracted) of M1 gate capacitance, and the README's CPU and window figures come from
       this release's CI run.
   * - R46
     - The open work broke the 200 CPU minute budget, which was stated in a unit CI does not
       measure.
     - serious
     - .ci/run prints the CPU of each step and trivane/cpu.py the CPU that each command bench
       printed, in CI's own units.
     - Met in CPU for the five drawn blocks, though that run failed on one model sample (see
       the README). CI's run of commit 228b931 took 159.7 CPU minutes in all
       (3,194 s wall), under the budget, by step and bench in doc/ci_cpu.rst. The cuts: the
       model bench's block figures from one run of 17 operating points in place of five block
       decks of 38, its threshold decks with the staircase at a 1 ns step ceiling and the tone
       at 16 ps, the threshold's first deck taken from the model's own run, and CI signing off
       three runs at a time, which keeps side by side runs from slowing each other. calibrate
       took 1,222 to 1,482 CPU s a corner, against the plan's 10 CPU minutes on a
       quiet machine, because this machine runs the same decks about twice as slowly as the one
       that measured that aim (1,571 to 1,641 CPU s in the previous release's CI).
   * - R47
     - lowpower had none of the default mode's guard rows.
     - serious
     - The lowpower calibrate bench carries every row of the default one, and the bias loop runs
       with lowpower high.
     - Waits for the lowpower mode.
   * - R48
     - "Shunt on only after done" would break manual mode, and a strong input at wake is
       uncovered.
     - serious
     - The shunt follows lowgain whenever no sweep runs, and the datasheet states the largest
       input a wake-up tolerates.
     - The datasheet states -20 dBm. The shunt waits for the lowgain mode.
   * - R49
     - Once the three remaining blocks are drawn, the core and bank benches would still include
       undrawn schematics, and M2R needs an isolbox too.
     - serious
     - Every configuration lists each drawn block its benches instantiate. The isolbox
       junctions are handled per drawn block.
     - Done. Every configuration lists each drawn block its benches instantiate, with our
       extracted netlist, and no deck includes a block schematic of its own. M2R's isolbox
       junctions go into lna_bias's merged netlist, held by lna_bias.toml's isolbox rows, and
       lna_bias_isolbox stands in signoff/pending beside lna_core_isolbox.
   * - R50
     - A lowgain-at-wake bench holding "the default run's code" would compare two benches.
     - serious
     - The default calibrate bench runs with lowgain high from before en, and the lowgain deck
       finds its own high-gain peak code.
     - Waits for the lowgain mode.

Comparator threshold window
---------------------------

The sweep keeps a new code only when its level beats the held one by more than the
comparator's threshold T, so T sets how the search errs. We take the per-code gain steps at
2.44 GHz that calibrate prints (schematic, CI-style run of signoff/trivane.toml) and run the
sweep on them by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Steps into the peak (dB)
     - First step past the peak (dB)
     - Held with T = 0.15 dB, and its cost
   * - tt
     - 9
     - 0.24, 0.25, 0.05
     - -0.06
     - 8, 0.05 dB
   * - slow_hot
     - 6
     - 0.30, 0.13, 0.02
     - -0.13
     - 4, 0.15 dB
   * - slow_cold
     - 6
     - 0.31, 0.15, 0.03
     - -0.11
     - 6, 0 dB
   * - fast_cold
     - 13
     - 0.22, 0.18, 0.07
     - -0.01
     - 12, 0.07 dB

The smallest step past a peak is -0.01 dB (fast_cold), so a threshold at or below that walks
past the peak. With T = -0.02 dB the fast_cold sweep holds code 14. The window's lower edge,
0.02 dB, keeps a margin above it. At the upper edge, 0.15 dB, stopping short costs at most
0.15 dB at these corners, which leaves 0.35 dB of the 0.5 dB calibration limit for ripple on
det and droop. With T = 0.3 dB slow_cold already loses 0.18 dB and fast_cold 0.25 dB. The
printed gains carry two decimals, so each step is good to about 0.01 dB.
