Trivane datasheet
=================

Trivane is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2.
It retunes its own output tank every time the radio wakes. A cascode common-source stage with
inductive source degeneration and a gate-source MIM gives the noise and power match. The
load is a coil with an rppd across it and a 4-bit binary bank of cap_cmim units. After
enable, the tune_ctrl controller steps the bank through all 16 codes while a -30 dBm tone at
2.44 GHz is applied, keeps the code with the largest detector level, applies it and powers the
detector and comparator down. The LNA then draws about 3.13 mA from 1.2 V at tt.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rfin
     - in
     - 50 ohm source, through Lg
     - RF input
   * - out
     - out
     - tank node, about 1.2 V DC
     - drives the mixer (100 fF)
   * - iref
     - in
     - 100 uA drawn from the pin
     - bias reference
   * - en
     - in
     - CMOS, 0 or vdd
     - LNA bias on
   * - clk
     - in
     - CMOS, 20 MHz
     - controller clock
   * - rst_n
     - in
     - CMOS, low active
     - controller reset
   * - manual, code_in[3:0]
     - in
     - CMOS
     - pass code_in straight to the bank; manual stops a sweep two clock cycles later
   * - done
     - out
     - CMOS
     - calibration finished, best code applied
   * - vdd, vss
     -
     - 1.08 to 1.32 V
     - supply and ground

Inside the macro, tune_ctrl drives b[3:0], arm, force, det_en and cmp_en of the analog part,
and the comparator returns better.

Calibration sequence
--------------------

Counts are 50 ns cycles after en rises. Codes change on rising edges. arm, force and cmp_en
are launched on falling edges, so they are steady through each high half and a change of
cmp_en never races the comparator's clock gate, which takes it while clk is low.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0 to 2
     - en synchronised by two flops, the LNA bias settles from the raw en
   * - 2
     - det_en high and code 0 applied on the rising edge, cmp_en high on the falling edge
   * - 5
     - force: code 0 is sampled as the held best
   * - 4 + 2k
     - code k applied, for k = 1 to 15
   * - 5 + 2k
     - arm: the comparator decides on the rising edge and samples det when better
   * - 36
     - best code applied, done high and det_en low on the rising edge, cmp_en low on the
       falling edge; the comparator's clock gate passes no latch pulse after this edge's own

The whole sequence takes 1.806 us from en to done.

.. image:: calibration_transient.png

Results
-------

The table gives every row of the specification and every row of the project's own at each of
the four corners (tt, slow_hot, slow_cold and fast_cold). Rows run over mismatch give the least
and largest of their 20 samples, and rows judged at one corner give that corner alone. The
source says what was simulated. "Extracted" means the whole circuit with the extracted
netlists of all five drawn blocks and no schematic. "Model" is the Verilog-A model's own code
search, and "model against extracted" its gain against the transistors of the same run.
The table is written by ``make datasheet`` from the ``signoff run signoff/trivane.toml`` of
CI's run of commit d484450 on 2026-12-25 (``bash .ci/run`` in a clean clone), the previous
release with lna_bias, env_detector and sample_comparator from their schematics. It and the
curves below have not been rewritten for the five drawn blocks yet, because CI's runs of this
release failed on one or two model samples before ``make datasheet``; the README gives this
release's figures.

.. include:: datasheet_results.rst

Input level
-----------

Every wake-up sweeps the bank in high gain, so the largest input that a wake-up tolerates is
the one at which every device of lna_core, cap_bank and env_detector stays within the kit's
limits in high gain: -20 dBm, where the strong-signal bench reads 1.366 V at worst at
fast_cold (VDS, VGS or VGD, against 1.5 V, on a bank driver's pmos). At -10 dBm an off bank
switch saw 1.625 V and out swung from 0.035 to 2.54 V on the previous release (fast_cold, code
12, the design review's R44), so stronger inputs wait for the lowgain mode.

The input 1 dB compression point in high gain comes from the compression bench, which steps a
2.44 GHz tone from -30 to -13 dBm on the code tuned to 2.44 GHz and fits the fundamental at out
over the last five periods of each step:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Small-signal gain (dB)
     - Input 1 dB compression (dBm)
   * - tt
     - 7
     - 24.30
     - -14.7
   * - slow_hot
     - 3
     - 23.45
     - -14.5
   * - slow_cold
     - 3
     - 24.57
     - -15.1
   * - fast_cold
     - 11
     - 25.11
     - -15.3

The bench's code is the one whose gain peak lies nearest 2.44 GHz, which can differ by one
from the calibrated code on a flat top. The figures come from the same CI run, extracted core
and bank.

.. image:: compression.png

Curves
------

Gain, noise figure and input match at the code each corner chose, from calibrate's .ac and
.noise runs:

.. image:: gain_frequency.png
.. image:: gain_code.png
.. image:: noise_figure.png
.. image:: s11.png

The least Rollett K over the 16 codes, from the stability bench's S-parameters:

.. image:: stability.png

The comparator threshold over the 20 fixed-seed mismatch samples at each corner, as the
bracket that the threshold deck's staircase gives (the largest step rejected and the smallest
taken), with its window of 0.02 to 0.15 dB shaded:

.. image:: threshold.png

The model's gain against the transistors' at each code at 2.44 GHz, nominal sample of each
corner. The model bench takes every block figure and the whole circuit's gain from one run of
the extracted circuit, read through 0 V meters at the blocks' pins on out, so a sample's block
figures and its check share one mismatch draw. The block figures are taken at 2.402, 2.44 and
2.480 GHz and interpolated, and the agreement is judged at 2.402, 2.42, 2.44, 2.46 and
2.480 GHz:

.. image:: model_agreement.png

``make datasheet`` also leaves a Touchstone file at each corner's chosen code and a table of
the noise figure in build/datasheet/.

Layout
------

All five analog blocks are drawn from the kit's PCells by the scripts in layout/ and signed
off on our extracted netlists (layout/merge.py), which put Magic's fingers back into the drawn
devices and carry the isolated p-wells' junctions as capacitors.

.. image:: lna_core_layout.png
.. image:: cap_bank_layout.png
.. image:: lna_bias_layout.png
.. image:: env_detector_layout.png
.. image:: sample_comparator_layout.png

The drawn areas are lna_core 7,361 um2, cap_bank 16,455 um2, lna_bias 4,353 um2, env_detector
2,336 um2 and sample_comparator 14,625 um2 (area figures of the same CI run's ``signoff run
signoff/sample_comparator.toml``).
