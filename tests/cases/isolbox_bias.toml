# p-well junction worst at corner pwell_worst, substrate junction worst at substrate_worst,
# in one order for lna_core and the other for flipped

[lna_core.pwell_worst]
temp = 27
mid = 0.5
vdd = 1.0
vss = 0

[lna_core.substrate_worst]
temp = 27
mid = 0
vdd = 1.0
vss = 0.5

[flipped.substrate_worst]
temp = 27
mid = 0
vdd = 1.0
vss = 0.5

[flipped.pwell_worst]
temp = 27
mid = 0.5
vdd = 1.0
vss = 0

[forward.tt]
temp = 27
mid = 1.0
vdd = 0.5
vss = 0

[partial.tt]
temp = 27
mid = 0.5
vdd = 1.0
