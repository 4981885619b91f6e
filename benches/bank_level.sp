* Trivane bank level: the mid level through a code sweep on the calibration timing, woken from code 15
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.include bank_level_pins.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* no tone, 50 ohm source
vrf emf 0 dc 0
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* comparator clock and strobes held low
vlow low 0 0

xrf rfin out iref en det_en cmp_en b0 b1 b2 b3 low low low better vdd 0 trivane_rf

* 1 Tohm from every node to ground, because with the drawn blocks KLU found the operating
* point singular at slow_cold (at vbias) and ngspice fell back to a transient one
.option method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e12
.control
set num_threads=1
tran 0.1n 1.9u 0 1n
echo "tran_complete = 1"
.endc
.save v(xrf.xbank.level) v(b0) v(b3)
.end
