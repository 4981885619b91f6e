Series resistance of the RF branches
====================================

The capacitance-only netlists that sign-off simulates hold no wire resistance, so the
drawn cap_bank and lna_core are also extracted with it, once and outside CI, by
``make resistance``. It runs ``signoff extract benches/resistance.toml cap_bank lna_core``
(Magic, typical sheet and via resistance), the gain bench benches/resistance_gain.sp of
that configuration with and without the wire resistance, and
``python3 -m trivane.resistance``, which writes this page. Every figure here is extracted.

Each branch is solved on the extracted resistor network. A unit is measured from its MIM's
bottom plate with its switch channel shorted, so the figure holds vias, contacts and wires
but not the switch itself. Where a branch ends on several device terminals, each terminal
takes an equal share of the current and the figure is the mean terminal voltage per ampere.

Magic keeps one port for the two vss labels of cap_bank, the one beside the fixed MIM, so
the units are measured to that end alone. The second pin at the far end can only lower
their figures. Magic also merges an unbroken via array into one contact with one node,
which hides the metal layers running beside it, so the bank's vias are drawn in clusters.

cap_bank
--------

The fixed MIM's return must stay under 2 ohm and reads 0.25 ohm. Each unit's
must stay under 10% of its switch's on-resistance, which the gain bench measures at
47.6 ohm at fast_cold and 81.3 ohm at slow_hot, so under 4.76 ohm. The worst unit reads 3.85 ohm.

===================================  ====
Branch                               Ohm
===================================  ====
fixed MIM to vss                     0.25
xunit0 MIM to vss, channel shorted   3.59
xunit1a MIM to vss, channel shorted  3.66
xunit1b MIM to vss, channel shorted  3.51
xunit2a MIM to vss, channel shorted  3.81
xunit2b MIM to vss, channel shorted  3.74
xunit2c MIM to vss, channel shorted  3.44
xunit2d MIM to vss, channel shorted  3.37
xunit3a MIM to vss, channel shorted  3.85
xunit3b MIM to vss, channel shorted  3.77
xunit3c MIM to vss, channel shorted  3.70
xunit3d MIM to vss, channel shorted  3.63
xunit3e MIM to vss, channel shorted  3.55
xunit3f MIM to vss, channel shorted  3.48
xunit3g MIM to vss, channel shorted  3.40
xunit3h MIM to vss, channel shorted  3.33
===================================  ====

lna_core
--------

==============================================  ====
Branch                                          Ohm
==============================================  ====
src pin to the input device sources             0.44
gate pin through Cin to the input device gates  0.67
==============================================  ====

Cost in gain
------------

The gain bench runs the whole circuit with .ac at 2.44 GHz over all 16 codes, with the
wire resistance of neither block, of one or of both. The table gives the best code's gain
and its change from the capacitance-only run at the same corner. Both runs take lna_core
from Magic finger by finger, not from the merged netlist that sign-off simulates, so the
gains differ a little from calibrate's.

=======================  ===========  ======  ====  ============  ======  ====
Wire resistance in       slow_hot dB  change  code  fast_cold dB  change  code
=======================  ===========  ======  ====  ============  ======  ====
none (capacitance only)  23.16        +0.00   4     24.92         +0.00   12
cap_bank                 22.87        -0.29   3
lna_core                 23.01        -0.15   4
both                     22.73        -0.43   3     24.48         -0.44   12
=======================  ===========  ======  ====  ============  ======  ====
