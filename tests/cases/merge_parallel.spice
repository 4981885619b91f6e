* Cut-down cap_bank netlist in Magic's finger-by-finger form, for the parallel merge tests
.subckt cap_bank out b0 b1 b2 b3 vdd vss
X0 xunit0_drain gate0 vss vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5.25u l=0.13u pre_layout=0
X1 vss gate0 xunit0_drain vss sg13_lv_nmos ad=4p pd=12u as=3p ps=7u w=5.25u l=0.13u pre_layout=0
X2 out xunit0_drain cap_cmim l=4.9u w=4.9u
X3 vss vss vss vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5.25u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5.25u l=0.13u pre_layout=0
X5 gate0 inverted vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 gate0 inverted vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Cw0 out vss 1.5e-14
.ends cap_bank
