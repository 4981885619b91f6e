* Auto-zeroed sample-and-compare comparator for the code sweep

.subckt sample_comparator det arm force clk en better nbias vdd vss

* Enable and bias
xpen en_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; logic only
xnen en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only
xheader vdd_on en_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 10 mV drop at 45 uA, cuts every static path when en is low
xsink pbias nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit nbias mirror, 5 uA
xpdiode pbias pbias vdd_on vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ID/W 2.5 uA/um, gm/ID 7.5 from build/gmid tt pmos L1.0

* First stage
* Hold capacitor: 50 units, 0.49 pF, kT/C 0.1 mV rms at 85 C and a 5 ns settle
* through the detector's 5 kohm. Every MIM of the block is this 2.5 um unit (9.8 fF),
* drawn as one array, so the trim, coupling and delay ratios follow the unit count.
xhold_01 hold det cap_cmim w=2.5u l=2.5u
xhold_02 hold det cap_cmim w=2.5u l=2.5u
xhold_03 hold det cap_cmim w=2.5u l=2.5u
xhold_04 hold det cap_cmim w=2.5u l=2.5u
xhold_05 hold det cap_cmim w=2.5u l=2.5u
xhold_06 hold det cap_cmim w=2.5u l=2.5u
xhold_07 hold det cap_cmim w=2.5u l=2.5u
xhold_08 hold det cap_cmim w=2.5u l=2.5u
xhold_09 hold det cap_cmim w=2.5u l=2.5u
xhold_10 hold det cap_cmim w=2.5u l=2.5u
xhold_11 hold det cap_cmim w=2.5u l=2.5u
xhold_12 hold det cap_cmim w=2.5u l=2.5u
xhold_13 hold det cap_cmim w=2.5u l=2.5u
xhold_14 hold det cap_cmim w=2.5u l=2.5u
xhold_15 hold det cap_cmim w=2.5u l=2.5u
xhold_16 hold det cap_cmim w=2.5u l=2.5u
xhold_17 hold det cap_cmim w=2.5u l=2.5u
xhold_18 hold det cap_cmim w=2.5u l=2.5u
xhold_19 hold det cap_cmim w=2.5u l=2.5u
xhold_20 hold det cap_cmim w=2.5u l=2.5u
xhold_21 hold det cap_cmim w=2.5u l=2.5u
xhold_22 hold det cap_cmim w=2.5u l=2.5u
xhold_23 hold det cap_cmim w=2.5u l=2.5u
xhold_24 hold det cap_cmim w=2.5u l=2.5u
xhold_25 hold det cap_cmim w=2.5u l=2.5u
xhold_26 hold det cap_cmim w=2.5u l=2.5u
xhold_27 hold det cap_cmim w=2.5u l=2.5u
xhold_28 hold det cap_cmim w=2.5u l=2.5u
xhold_29 hold det cap_cmim w=2.5u l=2.5u
xhold_30 hold det cap_cmim w=2.5u l=2.5u
xhold_31 hold det cap_cmim w=2.5u l=2.5u
xhold_32 hold det cap_cmim w=2.5u l=2.5u
xhold_33 hold det cap_cmim w=2.5u l=2.5u
xhold_34 hold det cap_cmim w=2.5u l=2.5u
xhold_35 hold det cap_cmim w=2.5u l=2.5u
xhold_36 hold det cap_cmim w=2.5u l=2.5u
xhold_37 hold det cap_cmim w=2.5u l=2.5u
xhold_38 hold det cap_cmim w=2.5u l=2.5u
xhold_39 hold det cap_cmim w=2.5u l=2.5u
xhold_40 hold det cap_cmim w=2.5u l=2.5u
xhold_41 hold det cap_cmim w=2.5u l=2.5u
xhold_42 hold det cap_cmim w=2.5u l=2.5u
xhold_43 hold det cap_cmim w=2.5u l=2.5u
xhold_44 hold det cap_cmim w=2.5u l=2.5u
xhold_45 hold det cap_cmim w=2.5u l=2.5u
xhold_46 hold det cap_cmim w=2.5u l=2.5u
xhold_47 hold det cap_cmim w=2.5u l=2.5u
xhold_48 hold det cap_cmim w=2.5u l=2.5u
xhold_49 hold det cap_cmim w=2.5u l=2.5u
xhold_50 hold det cap_cmim w=2.5u l=2.5u
xm1 first hold vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; ID/W 1.25 uA/um, gm/ID 20 at tt, trip 0.37 V at slow_cold keeps the zero switch on; two 8 um fingers share the drain, within the model's 10 um
xload1 first pbias vdd_on vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA, gain about 25 with xm1
xzero1 first sample hold vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 9 kohm at 0.37 V and slow_cold, slews the hold node in the forced sample

* Threshold trim
* The trim node steps down by vdd/35 when the second stage zero is released,
* which moves the hold node by Ctrim/Chold of that step, 0.68 mV of det at 1.2 V.
* It is a ratio of like parts, so only vdd moves it between corners. At vdd/68
* the drawn block read 0.38 to 0.48 mV at tt, slow_hot and fast_cold, about
* 0.026 dB at fast_cold, too near the 0.02 dB floor over mismatch.
xtrim hold trim cap_cmim w=2.5u l=2.5u ; one unit, 1/50 of the hold capacitor
xrtrim second_zero trim vss rppd w=0.5u l=226u ; 118 kohm, 10 uA only while the zero is set
xrtrim_ground trim vss vss rppd w=1u l=13u ; 3.5 kohm, sets the step with xrtrim

* Second stage, det side
* Coupling: 10 units, 98 fF against 25 fF of gate, keeps 80 % of the first stage swing
xcouple_01 second_in first cap_cmim w=2.5u l=2.5u
xcouple_02 second_in first cap_cmim w=2.5u l=2.5u
xcouple_03 second_in first cap_cmim w=2.5u l=2.5u
xcouple_04 second_in first cap_cmim w=2.5u l=2.5u
xcouple_05 second_in first cap_cmim w=2.5u l=2.5u
xcouple_06 second_in first cap_cmim w=2.5u l=2.5u
xcouple_07 second_in first cap_cmim w=2.5u l=2.5u
xcouple_08 second_in first cap_cmim w=2.5u l=2.5u
xcouple_09 second_in first cap_cmim w=2.5u l=2.5u
xcouple_10 second_in first cap_cmim w=2.5u l=2.5u
xm2 second second_in vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same density as xm1
xload2 second pbias vdd_on vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xzero2 second second_zero second_in vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 15 kohm at slow_cold

* Second stage, reference side
* Matches xcouple
xcouple_ref_01 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_02 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_03 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_04 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_05 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_06 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_07 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_08 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_09 second_ref_in vss cap_cmim w=2.5u l=2.5u
xcouple_ref_10 second_ref_in vss cap_cmim w=2.5u l=2.5u
xm2_ref second_ref second_ref_in vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xm2
xload2_ref second_ref pbias vdd_on vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xload2
xzero2_ref second_ref second_zero second_ref_in vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; cancels the injection of xzero2

* Gated clock
* clk_n is NAND of clk and gate_on, and clk_on its inverse for the sample gate. The
* rest of the gate is placed last in this file, so that it does not shift the kit's
* mismatch draws, which follow device order, of the devices below.
xpclk clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the latch tail and resets
xnclk clk_mid clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; with xnclk_on in series, pulls down as one 0.5 um device

* StrongARM latch
* Pmos inputs because both second stage outputs sit at 0.3 to 0.4 V.
xtail tail clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; better settles well inside 5 ns at slow_cold
xin_keep mid_keep second tail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; offset about 5 mV, 45 uV at det behind a preamp gain of 110
xin_better mid_better second_ref tail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as above
xpkeep latch_keep latch_better mid_keep vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration
xpbetter latch_better latch_keep mid_better vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration
xnkeep latch_keep latch_better vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; regeneration
xnbetter latch_better latch_keep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; regeneration
xreset_keep latch_keep clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; resets low while clk is low
xreset_better latch_better clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* SR latch
* The pull-ups are weak so that the latch outputs can set and clear it.
xset better_n latch_better vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; overrides a 0.3/0.5 pull-up
xclear better latch_keep vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xpq better better_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up
xnq better better_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only
xpqn better_n better vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up
xnqn better_n better vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only

* Wake latch
* Set while the comparator is off and cleared by force, so the zero switch is
* closed from cmp_en rising to the end of the forced sample. The hold node then
* tracks det while the detector wakes, and force no longer kicks det.
xpwake_a wake_mid force vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of force and wake_n
xpwake_b wake wake_n wake_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnwake_a wake force vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnwake_b wake wake_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xpwaken_a waken_mid en_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of en_n and wake
xpwaken_b wake_n wake waken_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnwaken_a wake_n en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnwaken_b wake_n wake vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* Sample gate
* sample is force or wake, or clk_on and arm and better.
xnforce sample_n force vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only
xnwake sample_n wake vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only
xnclk_and sample_n clk_on stack1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series
xnarm_and stack1 arm stack2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series
xnbetter_and stack2 better vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series
xpforce pullup force vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series
xpwake pullup_wake wake pullup vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series
xpclk_or sample_n clk_on pullup_wake vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series
xparm_or sample_n arm pullup_wake vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series
xpbetter_or sample_n better pullup_wake vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series
xpsample sample sample_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives xzero1
xnsample sample sample_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* Second stage zero
* The second stage is zeroed with the sample but released about 14 ns after
* the sampling switch opens. By then the first stage and the detector's RC
* have settled, so the charge that xzero1 leaves on the hold node is stored too.
xrdelay sample_n second_delay vss rppd w=0.5u l=96u ; 50 kohm
* Delay capacitor: 40 units, 0.39 pF, 14 ns release delay at tt
xcdelay_01 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_02 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_03 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_04 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_05 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_06 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_07 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_08 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_09 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_10 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_11 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_12 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_13 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_14 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_15 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_16 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_17 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_18 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_19 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_20 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_21 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_22 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_23 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_24 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_25 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_26 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_27 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_28 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_29 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_30 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_31 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_32 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_33 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_34 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_35 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_36 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_37 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_38 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_39 second_delay vss cap_cmim w=2.5u l=2.5u
xcdelay_40 second_delay vss cap_cmim w=2.5u l=2.5u
xndelay second_delay sample vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; empties the delay at once when the sample starts
xpzero second_zero second_delay vdd_on vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; on the header, because the trim divider draws 10 uA while the zero is set and the wake latch holds it set while off
xnzero second_zero second_delay vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only

* Clock gate
* The latch clock runs only while the gate is open. The gate takes en while clk is
* low and holds it while clk is high, so when en falls just after the rising edge at
* done that whole pulse still reaches the latch and no later one does. While the gate
* is shut, every node beside a device on clk is held to vss by a tie, because a
* floating stack node would follow clk by a few hundred mV.
xpset_en set_a en_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of en_n, gate_on and clk
xpset_on set_b gate_on set_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xpset_clk gate_set clk set_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnset_en gate_set en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnset_on gate_set gate_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnset_clk gate_set clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnset_tie set_b en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tie while off
xpreset_off reset_a gate_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of gate_off, en and clk
xpreset_en reset_b en reset_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xpreset_clk gate_reset clk reset_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnreset_off gate_reset gate_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnreset_en gate_reset en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnreset_clk gate_reset clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnreset_tie reset_b gate_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tie once shut, not on en_n, which would fight the reset
xpon_a on_mid gate_reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of gate_reset and gate_off
xpon_b gate_on gate_off on_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnon_a gate_on gate_reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnon_b gate_on gate_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xpoff_a off_mid gate_set vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR of gate_set and gate_on
xpoff_b gate_off gate_on off_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
xnoff_a gate_off gate_set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xnoff_b gate_off gate_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xpclk_on clk_n gate_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds clk_n high while the gate is shut
xnclk_on clk_n gate_on clk_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with xnclk
xnclk_tie clk_mid gate_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tie while shut
xpclk_buf clk_on clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gated clk for the sample gate
xnclk_buf clk_on clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above

.ends sample_comparator
