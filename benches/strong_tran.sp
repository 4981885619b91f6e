* Trivane at a -20 dBm tone, tank on the code tuned to 2.44 GHz, detector and comparator off
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.include strong_code.spice
.include strong_probes.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* -20 dBm available from 50 ohm, 63.25 mV peak EMF, on from t = 0
vrf emf 0 dc 0 sin(0 63.25m 2.44g)
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* static pins; the detector's follower still sits on out
ven en 0 {vdd}
vlow low 0 0
vb0 b0 0 {bit0_level}
vb1 b1 0 {bit1_level}
vb2 b2 0 {bit2_level}
vb3 b3 0 {bit3_level}

xrf rfin out iref en low low b0 b1 b2 b3 low low low better vdd 0 trivane_rf

* from the operating point, trapezoidal at 8 ps as in calibrate
* The whole 40 ns is kept, because the tank's ring-up can overshoot its settled swing.
.option method=trap klu
.control
set num_threads=1
tran 8p 40n 0 8p
write strong_tran.raw
echo "tran_complete = 1"
.endc
.end
