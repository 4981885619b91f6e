* Trivane two-port stability over every bank code, 0.1 to 10 GHz
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.option klu

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* 50 ohm ports, the output one AC-coupled off the tank's DC level
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 out 100n

* mixer input stays on the output
xmixer out 0 cap_cmim w=7.5u l=7.5u

* static pins, detector and comparator off
ven en 0 {vdd}
vlow low 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xrf rfin out iref en low low b0 b1 b2 b3 low low low better vdd 0 trivane_rf

.csparam vdd_level={vdd}

.control
set num_threads=1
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
  sp dec 40 100meg 10g
  * wrs2p refuses to write without the reference impedance as a vector
  let Rbase = 50
  set touchstone = "stability_code{$&code}.s2p"
  wrs2p $touchstone
  let code = code + 1
end
echo "sweep_complete = 1"
.endc
.end
