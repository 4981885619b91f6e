* Cut-down bank netlist in the schematic's form, for the probe-name tests
.subckt cap_bank_unit out gate pullup vss
xcap out drain cap_cmim w=4.9u l=4.9u
xswitch drain gate vss vss sg13_lv_nmos w=10.5u l=0.13u
.ends cap_bank_unit
.subckt cap_bank out b0 b1 vdd vss
xdrive0 b0 pullup0 gate0 vdd vss cap_bank_driver
xunit0 out gate0 pullup0 vss cap_bank_unit
xunit1a out gate1 pullup1 vss
+ cap_bank_unit
xunit1b out gate1 pullup1 vss cap_bank_unit
.ends cap_bank
