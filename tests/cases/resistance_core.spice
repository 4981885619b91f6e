* lna_core with wire resistance, written by hand for the series resistance tests
.subckt lna_core gate src out vbias vdd vss
* input device, two fingers fed 1 and 3 ohm from the src pin
X0 mid g1__n3 src__n1 vss sg13_lv_nmos w=3.33u l=0.13u
X1 src__n2 g1__n4 mid vss sg13_lv_nmos w=3.33u l=0.13u
Rw0 src__n1 src 1.0
Rw1 src__n2 src 3.0
* cascode, not on src
X2 out vdd mid vss sg13_lv_nmos w=3.33u l=0.13u
* Cex from g1 to src, Cin from gate to g1
X3 g1__n2 src__n1 cap_cmim l=15u w=15u
X4 gate__n1 g1__n1 cap_cmim l=36.5u w=36.5u
Rw2 gate gate__n1 0.4
Rw3 g1__n1 g1__n2 0.2
Rw4 g1__n2 g1__n3 1.0
Rw5 g1__n2 g1__n4 1.0
X5 g1__n1 vbias vss rppd l=15.25u w=0.5u b=0
.ends lna_core
