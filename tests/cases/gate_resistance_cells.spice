* lna_core with two M1 cells and two M2 cells, as the merge writes it
.subckt lna_core gate src out vbias vdd vss
xm1a mid g1 src vss sg13_lv_nmos w=16.65u l=0.13u ng=5 ad=3.7p as=3.7p pd=22u ps=22u rfmode=1
xm1b mid g1 src vss sg13_lv_nmos w=16.65u l=0.13u ng=5 ad=3.7p as=3.7p pd=22u ps=22u rfmode=1
xm2a out vdd mid mid sg13_lv_nmos w=16.65u l=0.13u ng=5 ad=3.7p as=3.7p pd=22u ps=22u rfmode=1
xm2b out vdd mid mid sg13_lv_nmos w=16.65u l=0.13u ng=5 ad=3.7p as=3.7p pd=22u ps=22u rfmode=1
X5 vdd vss cap_cmim l=36.5u w=36.5u
Cw0 g1 mid 9e-15
Cisolbox_m2_pwell mid vdd 218f
Cisolbox_m2_substrate vdd vss 50f
.ends lna_core
