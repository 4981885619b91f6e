* Cut-down bank netlist in the extracted form (flat, x1/n named x1_n), for the probe-name tests
.subckt cap_bank out b0 b1 vdd vss
X0 xunit0_drain gate0 vss vss sg13_lv_nmos w=10.5u l=0.13u
X1 out xunit0_drain cap_cmim w=4.9u l=4.9u
X2 xunit1a_drain gate1 vss vss sg13_lv_nmos w=10.5u l=0.13u
X3 xunit1b_drain gate1 vss vss sg13_lv_nmos w=10.5u l=0.13u
C0 xunit1b_drain vss 0.4f
.ends
