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
the replica finger, and the core draws 2.99 mA at tt.

Detector reference current 16 % low
-----------------------------------
A 1 um copy of the 3.333 um replica carried 24.7 uA instead of 30 uA because of the
narrow-width effect, so nbias gave 4.2 uA. nbias now comes from an identical 100 uA copy of the
replica and a 20:1 pmos mirror at L = 1 um (5.0 to 5.4 uA over the corners).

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
fixed MIM centred on code 7 at tt.

Slow MSB turn-off
-----------------
The 1 um pmos of the first driver inverter had to charge eight 51 kohm pull-ups into drains
still at 0 V, and the inverted drive stalled near the second inverter's threshold for about
8 ns at slow_hot. The first inverter's pmos is now 4 um.

Detector settling over 40 ns
----------------------------
With 5 uA into 0.5 pF, the single RC that kept the ripple under 0.1 mV settled in 40 to 46 ns.
The sink is now 10 uA from two unit mirrors, with a two-section RC filter (25 to 35 ns).

Detector slope below 0.65 mV per 0.1 dB
---------------------------------------
A 4 um follower sat in moderate inversion and gave 0.47 mV per 0.1 dB. At 16 um it is in weak
inversion and gives 0.50 to 0.58. With its bulk on vss the follower's gain is only 1/n, which
caps the slope near 0.55, so the planned 0.65 cannot be reached without an isolated well. The
comparator threshold is sized on the measured 0.50 mV per 0.1 dB at slow_hot.
