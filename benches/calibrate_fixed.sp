* Trivane fixed-code transients at the 8 ps step, to compare the tank's peak code with .ac
.include header.spice
.include fixed_codes.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* -30 dBm tone from 50 ohm
vrf emf 0 dc 0 sin(0 20m 2.44g)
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

* The operating point starts with gmin stepping, which it needed at every corner anyway.
* A direct first step from 0 V meets nodes that reach DC only through a coil or off
* transistors (src through Ls and M1, the idle comparator's hold node), and KLU stopped
* there on a zero pivot ('singular matrix: check node xrf.src' at fast_cold).
.option method=trap klu noopiter
.save v(out)
.csparam vdd_level={vdd}

.control
let code = code_first
while code <= code_last
  let bit0 = vdd_level * (code % 2)
  let bit1 = vdd_level * (floor(code / 2) % 2)
  let bit2 = vdd_level * (floor(code / 4) % 2)
  let bit3 = vdd_level * (floor(code / 8) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  tran 8p 25n 0 8p
  meas tran out_pp pp v(out) from=15n to=25n
  echo "fixed_swing_code$&code = $&out_pp"
  let code = code + 1
end
.endc
.end
