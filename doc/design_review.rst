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
     - calibrate prints code_offset_tran_ac, held to 0 by the row tran_ac_code_offset at every corner.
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
       calibration_model over mismatch is pending with the model.
   * - R4
     - kT/C noise of an AC-coupled follower gate and the 2.44 GHz ripple on the hold node were left out
       of the comparator budget.
     - serious
     - A DC-coupled follower has no floating gate. An RC pole after the follower filters the ripple.
       Detector noise is estimated from .noise and stated as an estimate.
     - benches/blocks/env_detector_noise.sp (block bench, outside CI) estimates about 0.08 dB at
       3 sigma at slow_hot with the hold node's kT/C, over the 0.05 dB budget. Open, listed in
       signoff/pending. The seeded noise term in the model's search is pending with the model.
   * - R5
     - Rows that the specification calls extracted would be judged on the schematic.
     - serious
     - Once drawn, lna_core and cap_bank get layout keys in signoff/trivane.toml so every bench
       simulates their extracted netlists.
     - Pending with the layout. Every figure today is labelled schematic.
   * - R6
     - A model fitted to the whole circuit's sweep and compared with that same sweep cannot fail.
     - serious
     - The model takes its parameters from block runs and is compared with a whole-circuit .ac run
       that the fit never saw.
     - Pending with the model (model_agreement and the planted wiring fault).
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
