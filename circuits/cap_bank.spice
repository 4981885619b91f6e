* 4-bit switched MIM bank for the output tank

* Unit cell
* An off drain rests at the bank's mid level through its pull-up, so it keeps within
* 1.5 V while out swings about vdd. The pull-up sits at vss while the switch is on.
.subckt cap_bank_unit out gate pullup vss
xcap out drain cap_cmim w=4.9u l=4.9u ; 37 fF, gives a 34 fF step at tt
xswitch drain gate vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u ; about 80 ohm on at slow_hot, branch Q 21; two fingers share the drain
xpullup drain pullup vss rhigh w=0.5u l=8.2u ; 25 kohm at tt: the drain settles with about 1.5 ns for 0.2 dB of gain
.ends cap_bank_unit

* Bit driver
* gate follows bit at full swing. pullup is bit inverted, with the mid level as its high
* level: a transmission gate passes it, because neither half alone conducts well near
* half supply at slow_hot.
* Break before make: bit opens the low path before gate falls, and rest only rises once
* gate is low, so the level devices turn on after the low path is off. Going the other way,
* rest falls a stage ahead of gate. plevel and xnlow share gate, and plevel at the level is
* still under 10 nA where xnlow starts to conduct.
.subckt cap_bank_driver bit level pullup gate vdd vss
xpinvert inverted bit vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninvert inverted bit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgate gate inverted vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate edges under 1 ns into eight switches
xngate gate inverted vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above

* rest = bit nor gate
xprestbit reststack bit vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprestgate rest gate reststack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrestbit rest bit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrestgate rest gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level transmission gate and low path
xplevel pullup gate level vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; about 2 kohm on near the level, with its body at vdd
xnlevel pullup rest level vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; strong while the drains are still low
xnlow pullup gate lowstack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds eight pull-ups at vss
xnlowbit lowstack bit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cap_bank_driver

.subckt cap_bank out b0 b1 b2 b3 vdd vss
xfixed out vss cap_cmim w=21.7u l=21.7u ; 717 fF, code 7 tunes to 2.44 GHz at tt

* Mid level, 5/9 of vdd
* Nine equal segments hold the ratio through the corners, for about 7 uA at tt.
* Every drain that turns off draws about 33 fC from the level. Waking from code 15 and
* stepping on the calibration timing, the level is at most 73 mV under its rest at a decision.
xupper1 vdd upper1 vss rhigh w=2u l=22.6u ; 2 um wide for a quarter of the first divider's resistance, at a length calibrate's 8 ps steps can follow
xupper2 upper1 upper2 vss rhigh w=2u l=22.6u
xupper3 upper2 upper3 vss rhigh w=2u l=22.6u
xupper4 upper3 level vss rhigh w=2u l=22.6u
xlower1 level lower1 vss rhigh w=2u l=22.6u
xlower2 lower1 lower2 vss rhigh w=2u l=22.6u
xlower3 lower2 lower3 vss rhigh w=2u l=22.6u
xlower4 lower3 lower4 vss rhigh w=2u l=22.6u
xlower5 lower4 vss vss rhigh w=2u l=22.6u
xhold vss level cap_cmim w=104u l=26u ; 4.0 pF

* Drivers
xdrive0 b0 level pullup0 gate0 vdd vss cap_bank_driver
xdrive1 b1 level pullup1 gate1 vdd vss cap_bank_driver
xdrive2 b2 level pullup2 gate2 vdd vss cap_bank_driver
xdrive3 b3 level pullup3 gate3 vdd vss cap_bank_driver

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
