* Cut-down lna_core netlist in Magic's finger-by-finger form, for the merge tests
.subckt lna_core gate src out vbias vdd vss
X0 mid g1 src vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=3.33u l=0.13u pre_layout=0
X1 src g1 mid vss sg13_lv_nmos ad=3p pd=6u as=7p ps=9u w=3.33u l=0.13u pre_layout=0
X2 vdd vss cap_cmim l=36.5u w=36.5u
X3 mid g1 src vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3.33u l=0.13u pre_layout=0
X4 src g1 mid vss sg13_lv_nmos ad=1p pd=4u
+ as=1p ps=4u w=3.33u l=0.13u pre_layout=0
X5 out vdd mid mid sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=3.33u l=0.13u pre_layout=0
X6 mid vdd out mid sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=3.33u l=0.13u pre_layout=0
X7 out vdd mid mid sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=3.33u l=0.13u pre_layout=0
X8 vbias vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
Cw0 g1 src 2.5e-15
Cw1 mid out 1.2e-14
Rfloat0 net_n3 0 1e15
.ends lna_core
