* lna_core as Magic writes it, finger by finger, drains and sources either way round
.subckt lna_core gate src out vbias vdd vss
X0 mid g1 src vss sg13_lv_nmos ad=0.65p pd=3.72u as=1.17p ps=7.36u w=3.33u l=0.13u pre_layout=0 rfmode=1
X1 mid vdd out mid sg13_lv_nmos ad=0.65p pd=3.72u as=0.65p ps=3.72u w=3.33u l=0.13u pre_layout=0 rfmode=1
X2 src g1 mid vss sg13_lv_nmos ad=0.65p pd=3.72u as=0.65p ps=3.72u w=3.33u l=0.13u pre_layout=0 rfmode=1
X3 out vdd mid mid sg13_lv_nmos ad=0.65p pd=3.72u as=0.65p ps=3.72u w=3.33u l=0.13u pre_layout=0 rfmode=1
X4 mid g1 src vss sg13_lv_nmos ad=0.65p pd=3.72u as=0.65p ps=3.72u w=3.33u l=0.13u
+ pre_layout=0 rfmode=1
X5 vdd vss cap_cmim l=36.5u w=36.5u
Cw0 g1 mid 9e-15
.ends lna_core
