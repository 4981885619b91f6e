* Source-follower envelope detector on the tank node

.subckt env_detector in det en nbias vdd vss

* Enable buffer
xpenable enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only, drives one switch gate
xnenable enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
xpbuffer enable enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xnbuffer enable enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above

* Follower and hold
* The gate is tied straight to the tank, so the whole swing reaches the
* follower and its own gate capacitance barely moves when the sink turns off.
xfollower vdd in hold vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.04p ad=5.44p ps=16.76u pd=33.36u ; gm/ID 25, ID/W 0.6 uA/um from build/gmid tt nmos L0.13, weak inversion rectifies best; two 8 um fingers share the source
xhold hold vss cap_cmim w=18.1u l=18.1u ; 0.5 pF

* Sink
* Two unit mirrors give 10 uA. With one unit the hold node settles to 0.1 mV
* in about 45 ns at slow_hot, over the 40 ns the comparator allows.
xswitch hold enable tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; under 20 mV drop at 10 uA
xsinka tail nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit mirror, 5 uA
xsinkb tail nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit mirror, 5 uA

* Ripple filter
* Two sections cut the 2.44 GHz ripple far more than one section of the same
* delay, because the comparator's 0.5 pF on det dominates the filter.
xfirst hold middle vss rppd w=1u l=9.4u ; about 2.5 kohm
xmiddle middle vss cap_cmim w=9u l=9u ; 124 fF
xsecond middle det vss rppd w=1u l=13.6u ; about 3.6 kohm, 2 ns into the det load
xsmooth det vss cap_cmim w=5.7u l=5.7u ; 50 fF keeps a pole on det without the comparator

.ends env_detector
