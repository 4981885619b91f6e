* LNA bias, cascode replica of the core and the detector reference

* The replica gate is a port of its own, tied to vbias at the level above, so the
* loop bench can break the replica loop at M1R's gate on the extracted cell too.
.subckt lna_bias iref en det_en vbias replica_gate nbias vdd vss

* enable logic
* Minimum-length devices with the pmos twice the nmos width, because these
* only switch DC nodes.
xinv_en_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_en_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_en_n enp enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf_en_p enp enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_det_n detb det_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_det_p detb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* detector on when en and det_en are high
* Series pmos at 2 um to match the nmos pull-down strength.
xnor_n1 deton enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_n2 deton detb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_p1 nor_mid enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_p2 deton detb nor_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_off_n detoff deton vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_off_p detoff deton vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core replica
* One 3.333 um finger each, 1/30 of M1 and M2, so the core carries 30 x iref.
* M2R has its gate on vdd like the core cascode and M1R takes its gate from the
* top drain, a wide-swing arrangement that needs only one VGS of headroom at
* iref. It still works at 1.08 V and -40 C, and M1R then sees M1's own VDS.
* M2R takes its body on midr, as M2 does in its isolated p-well, and both are
* fingers of the core's RF cell. They carry DC only and take the plain model, which
* gives the same DC as the RF model, because with the RF model's gate and substrate
* nodes KLU found the whole circuit's operating point singular at the slow corners.
xm2r iref vdd midr midr sg13_lv_nmos w=3.333u l=0.13u as=1.133p ad=1.133p ps=7.346u pd=7.346u
xm1r midr replica_gate vss vss sg13_lv_nmos w=3.333u l=0.13u as=1.133p ad=1.133p ps=7.346u pd=7.346u

* reference node filter
* About 100 fF sets the dominant pole of the replica loop at the high-impedance
* iref node, well below the second pole at vbias.
xcref iref vss cap_cmim w=8u l=8u

* power down
* With en low the iref pin is tied to vdd, so the reference current source sees
* no voltage and draws nothing from the supply. The transmission gate then
* isolates vbias, which is pulled to vss and turns M1 off through Rb.
xup_ref iref enp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n iref enp vbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtg_p iref enb vbias vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_bias vbias enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* detector reference, 5 uA
* The copy has M1R's size at 100 uA, because a 1 um copy ran 20 % low from
* narrow-width effects. The pmos mirror divides by 20 at 1.25 uA/um, L 1 um.
xmc cdrain vbias vss vss sg13_lv_nmos w=3.333u l=0.13u as=1.133p ad=1.133p ps=7.346u pd=7.346u
xsw_c pgate deton cdrain vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The mirror is drawn as 20 separate 4 um fingers in one row around xmpo, so the
* junctions are those of 20 unshared fingers.
xmp pgate pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=27.2p ad=27.2p ps=173.6u pd=173.6u
xmpo nbias pgate vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xup_pg pgate deton vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nbias unit diode and its pull-down
xmn nbias nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_nb nbias detoff vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lna_bias
