* cap_bank with wire resistance, written by hand for the series resistance tests
.subckt cap_bank out b0 b1 b2 b3 vdd vss
X0 out__n1 vss__n1 cap_cmim l=21.4u w=21.4u
Rw0 vss__n1 vss 0.25
* unit 0: 2 ohm to the shared drain terminal, 1 ohm from each finger's source
X1 out__n2 xunit0_drain__n1 cap_cmim l=4.9u w=4.9u
Rw1 xunit0_drain__n1 xunit0_drain__n2 2.0
X2 xunit0_drain__n2 gate0 vss__n2 vss sg13_lv_nmos w=5.25u l=0.13u
X3 vss__n3 gate0 xunit0_drain__n2 vss sg13_lv_nmos w=5.25u l=0.13u
Rw2 vss__n2 vss 1.0
Rw3 vss__n3 vss
+ 1.0
* unit 1a: 3 ohm and one finger
X4 out__n3 xunit1a_drain__n1 cap_cmim l=4.9u w=4.9u
Rw4 xunit1a_drain__n1 xunit1a_drain 3.0
X5 xunit1a_drain gate1 vss__n4 vss sg13_lv_nmos w=5.25u l=0.13u
Rw5 vss__n4 vss 1.5k
Rw6 vss__n4 vss__n1 1.0
* dummy, all on vss
X6 vss__n5 vss__n6 cap_cmim l=4.9u w=4.9u
Rw7 vss__n5 vss__n6 4.0
Cw0 out vss 1f
X7 xunit0_drain__n1 pullup0 vss rhigh l=8.2u w=0.5u b=0 postsim=1
.ends cap_bank
