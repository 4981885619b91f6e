* 4-bit switched MIM bank for the output tank

* Unit cell
* The pull-up is fed from the bit's inverted drive, so it sits at vss and
* carries no current while the switch is on. An off drain rests at vdd,
* which reverse-biases its junction and lowers the off capacitance.
.subckt cap_bank_unit out gate pullup vss
xcap out drain cap_cmim w=4.9u l=4.9u ; 37 fF, gives a 27 fF step at tt and 24 fF at bcs
xswitch drain gate vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u ; about 78 ohm on at slow_hot, branch Q 21; two fingers share the drain

* pull-up, folded to fit the tile
xpullup1 drain pull1 vss rppd w=0.5u l=12.5u ; eight make 51 kohm, which settles the drain in about 5 ns and keeps bank Q near 50
xpullup2 pull1 pull2 vss rppd w=0.5u l=12.5u ; as above
xpullup3 pull2 pull3 vss rppd w=0.5u l=12.5u ; as above
xpullup4 pull3 pull4 vss rppd w=0.5u l=12.5u ; as above
xpullup5 pull4 pull5 vss rppd w=0.5u l=12.5u ; as above
xpullup6 pull5 pull6 vss rppd w=0.5u l=12.5u ; as above
xpullup7 pull6 pull7 vss rppd w=0.5u l=12.5u ; as above
xpullup8 pull7 pullup vss rppd w=0.5u l=12.5u ; as above
.ends cap_bank_unit

* Bit driver
.subckt cap_bank_driver bit pullup gate vdd vss
xpfirst pullup bit vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls up eight 51 kohm loads whose drains still sit at vss
xnfirst pullup bit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the same loads from vdd
xpsecond gate pullup vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate edges under 1 ns into eight switches
xnsecond gate pullup vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
.ends cap_bank_driver

.subckt cap_bank out b0 b1 b2 b3 vdd vss
xfixed out vss cap_cmim w=21.7u l=21.7u ; 717 fF, code 7 tunes to 2.44 GHz at tt

* Drivers
xdrive0 b0 pullup0 gate0 vdd vss cap_bank_driver
xdrive1 b1 pullup1 gate1 vdd vss cap_bank_driver
xdrive2 b2 pullup2 gate2 vdd vss cap_bank_driver
xdrive3 b3 pullup3 gate3 vdd vss cap_bank_driver

* Bit 0
xunit0 out gate0 pullup0 vss cap_bank_unit

* Bit 1
xunit1a out gate1 pullup1 vss cap_bank_unit
xunit1b out gate1 pullup1 vss cap_bank_unit

* Bit 2
xunit2a out gate2 pullup2 vss cap_bank_unit
xunit2b out gate2 pullup2 vss cap_bank_unit
xunit2c out gate2 pullup2 vss cap_bank_unit
xunit2d out gate2 pullup2 vss cap_bank_unit

* Bit 3
xunit3a out gate3 pullup3 vss cap_bank_unit
xunit3b out gate3 pullup3 vss cap_bank_unit
xunit3c out gate3 pullup3 vss cap_bank_unit
xunit3d out gate3 pullup3 vss cap_bank_unit
xunit3e out gate3 pullup3 vss cap_bank_unit
xunit3f out gate3 pullup3 vss cap_bank_unit
xunit3g out gate3 pullup3 vss cap_bank_unit
xunit3h out gate3 pullup3 vss cap_bank_unit
.ends cap_bank
