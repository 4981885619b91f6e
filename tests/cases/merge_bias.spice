* Cut-down lna_bias netlist in Magic's finger-by-finger form, for the merge tests
.subckt lna_bias iref en det_en vbias replica_gate nbias vdd vss
X0 midr replica_gate vss vss sg13_lv_nmos ad=1.2p pd=7u as=1.1p ps=7u w=3.33u l=0.13u pre_layout=0 rfmode=1
X1 vdd vdd vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=170p ps=680u w=4u l=1u pre_layout=0
X2 pgate pgate vdd vdd sg13_lv_pmos ad=1p pd=8u as=2p ps=9u w=4u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1.2p pd=7u as=340p ps=1100u w=3.33u l=0.13u pre_layout=0 rfmode=1
X4 pgate pgate vdd vdd sg13_lv_pmos ad=3p pd=10u as=4p ps=11u w=4u l=1u pre_layout=0
X5 iref vdd midr midr sg13_lv_nmos ad=0.9p pd=6u as=0.8p ps=5u w=3.33u l=0.13u pre_layout=0 rfmode=1
X6 nbias pgate vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X7 vdd pgate pgate vdd sg13_lv_pmos ad=5p pd=12u as=6p ps=13u w=4u l=1u pre_layout=0
X8 iref vss cap_cmim l=8u w=8u
Cw0 iref vss 3e-15
.ends lna_bias
