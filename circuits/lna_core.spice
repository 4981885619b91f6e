* LNA core, cascode common source with inductive degeneration

.subckt lna_core gate src out vbias vdd vss

* input transistor
* gm/ID 9.3, ID/W 30 uA/um, fT 28 GHz from build/gmid tt nmos L0.13, so 100 um
* carries 3 mA. Fingers of 3.333 um let the bias replica be one identical finger.
xm1 mid g1 src vss sg13_lv_nmos w=100u l=0.13u ng=30 as=20p ad=19p ps=118.67u pd=111.4u

* cascode
* Same size and current density as M1, which puts the mid node pole near
* gm/C = 30 GHz and lets the replica copy both devices.
xm2 out vdd mid vss sg13_lv_nmos w=100u l=0.13u ng=30 as=20p ad=19p ps=118.67u pd=111.4u

* gate-source extension
* 360 fF with about 170 fF from M1 resonates with Lg 9.5 nH and Ls 0.6 nH at
* 2.44 GHz, and leaves wT Ls near 35 ohm so the coil loss makes up 50 ohm.
xcex g1 src cap_cmim w=15.5u l=15.5u

* DC block and gate bias
* Cin is 2 pF, four times the gate capacitance, so it raises the input
* resonance only a little. Rb is 7.9 kohm, so Rb (Cin + Cgs) is 20 ns.
xcin gate g1 cap_cmim w=36.5u l=36.5u
xrb vbias g1 vss rppd w=0.5u l=15.25u

* cascode gate decoupling
* 2 pF keeps the M2 gate at AC ground through the supply wiring.
xcdec vdd vss cap_cmim w=36.5u l=36.5u

.ends lna_core
