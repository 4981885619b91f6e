* Trivane gain peak of every code, detector and comparator off, for the strong-signal bench
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.option klu

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* 1 V EMF from 50 ohm
vrf emf 0 dc 0 ac 1
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* static pins
ven en 0 {vdd}
vlow low 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xrf rfin out iref en low low b0 b1 b2 b3 low low low better vdd 0 trivane_rf

.csparam vdd_level={vdd}

* 2.5 MHz steps, wide enough that every code peaks inside the sweep
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
let code = 0
while code < 16
  let bit0 = vdd_level * (code % 2)
  let bit1 = vdd_level * (floor(code / 2) % 2)
  let bit2 = vdd_level * (floor(code / 4) % 2)
  let bit3 = vdd_level * (floor(code / 8) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  ac lin 801 1.5g 3.5g
  wrdata strong_ac_code$&code v(out)
  destroy
  let code = code + 1
end
echo "ac_complete = 1"
.endc
.end
