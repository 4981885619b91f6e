* Trivane gain compression, tank on the code tuned to 2.44 GHz, detector and comparator off
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.include strong_code.spice
.include compression_time.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* tone stepped from -30 to -13 dBm available, from 50 ohm
.include compression_source.spice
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
.option method=trap klu
.control
set num_threads=1
save v(out)
tran 8p $&run_s 0 8p
write compression_tran.raw
echo "tran_complete = 1"
.endc
.end
