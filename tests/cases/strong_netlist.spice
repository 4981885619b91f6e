* Cut-down cells for the device walk: a core, a hierarchical bank and a flat extracted detector
.subckt lna_core gate src out vbias vdd vss
X0 mid gate src vss sg13_lv_nmos w=3.33u l=0.13u pre_layout=0
X1 out vdd mid vss sg13_lv_nmos ad=0.6327p pd=3.71u
+ as=0.6327p ps=3.71u w=3.33u l=0.13u
X2 gate vbias vss rppd l=15.25u w=0.5u b=0
C0 mid vss 1.2f
.ends lna_core
.subckt cap_bank_unit out gate vss
xcap out drain cap_cmim w=4.9u l=4.9u
xswitch drain gate vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 ; the switch
.ends cap_bank_unit
.subckt cap_bank out b0 vdd vss
xdrive gate0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit0 out gate0 vss cap_bank_unit
.ends cap_bank
.subckt env_detector in det en nbias vdd vss
X0 vdd in xhold_top vss sg13_lv_nmos w=16u l=0.13u ng=2
X1 xhold_top vss cap_cmim w=18u l=18u
.ends env_detector
.subckt sample_comparator det clk en vdd vss
xpclk clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatch clk_n vdd vss strongarm
.ends sample_comparator
.subckt strongarm clock vdd vss
xtail tail clock vdd vdd sg13_lv_pmos w=2u l=0.13u
xreset keep clock vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends strongarm
.subckt coil a b l=1n
lcoil a mid {l}
rcoil mid b 1
.ends coil
.subckt trivane_rf rfin out b0 clk en vdd vss
xlg rfin gate coil l=9.5n
xcore gate src out vbias vdd vss lna_core
xbank out b0 vdd vss cap_bank
xdet out det en nbias vdd vss env_detector
xcmp det clk en vdd vss sample_comparator
.ends trivane_rf
