Trivane lna_core isolbox junctions from the kit's model at the core's operating point
.include header.spice
.include cells.spice
.include circuits/coil.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0

* core biased as in the core bench, with no signal
rsource in 0 50
xlg in gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core
xbias iref en low vbias vbias nbias vdd 0 lna_bias
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xmixer out 0 cap_cmim w=7.5u l=7.5u
xbank out b0 b1 b2 b3 vdd 0 cap_bank
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* the kit's isolbox of each declaration on copies of its nets' levels, and its .ac
.include isolbox_probes.spice
.end
