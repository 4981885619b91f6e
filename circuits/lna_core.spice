* LNA core, cascode common source with inductive degeneration

.subckt lna_core gate src out vbias vdd vss

* input transistor, six RF cells of five fingers
* gm/ID 9.3, ID/W 30 uA/um, fT 28 GHz from build/gmid tt nmos L0.13, so 100 um
* carries 3 mA. Fingers of 3.333 um let the bias replica be one identical finger.
* The RF model adds about 40 ohm of gate resistance for each instance whatever
* its fingers, so six cells in parallel hold it to 7.9 ohm and its NF cost to
* 0.10 dB (0.65 dB as one cell).
xm1a mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm1b mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm1c mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm1d mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm1e mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm1f mid g1 src vss sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1

* cascode, six RF cells of five fingers in an isolated p-well
* Same size and current density as M1, so the replica copies both devices. Each
* cell sits above its M1 cell. The body is on mid, so a -20 dBm tone that lifts
* out to 1.87 V leaves VDB at 1.06 V (fast_cold, extracted), inside the kit's 1.6 V.
* The mid node pole is 20.0 GHz with the drawn devices alone and 10.6 GHz with
* the p-well's junction (tt, extracted).
* The isolbox junctions are not in this schematic, because signoff refuses the
* kit's isolbox device here. The merge adds them to the extracted netlist that is
* simulated, mid to vdd (218 fF) and vdd to vss (50 fF) from layout/lna_core.py's
* ISOLBOXES, and the isolbox bench holds them to the kit's model at every corner.
xm2a out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm2b out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm2c out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm2d out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm2e out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1
xm2f out vdd mid mid sg13_lv_nmos w=16.665u l=0.13u ng=5 as=3.666p ad=3.666p ps=22.2u pd=22.2u rfmode=1

* gate-source extension
* 360 fF with M1's 133 fF (160 fF extracted) resonates with Lg 9.5 nH and Ls 0.6 nH at
* 2.44 GHz, and leaves wT Ls near 35 ohm so the coil loss makes up 50 ohm.
* Its bottom plate is on g1, so Cex, Cin and the gate feed share one Metal5 plane.
xcex src g1 cap_cmim w=15.5u l=15.5u

* DC block and gate bias
* Cin is 2 pF, four times the gate capacitance, so it raises the input
* resonance only a little. Rb is 7.9 kohm, so Rb (Cin + Cgs) is 20 ns.
xcin gate g1 cap_cmim w=36.5u l=36.5u
xrb vbias g1 vss rppd w=0.5u l=15.25u

* cascode gate decoupling
* 2 pF keeps the M2 gate at AC ground through the supply wiring.
xcdec vdd vss cap_cmim w=36.5u l=36.5u

.ends lna_core
