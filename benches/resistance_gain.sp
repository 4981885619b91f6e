* Trivane gain of all 16 codes at 2.44 GHz on the drawn blocks' extraction, outside CI
.include circuits/coil.spice
.include circuits/trivane_rf.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* 1 V EMF from 50 ohm
vrf emf 0 dc 0 ac 1
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* static pins, detector and comparator off
ven en 0 {vdd}
vlow low 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xrf rfin out iref en low low b0 b1 b2 b3 low low low better vdd 0 trivane_rf

* one bank switch alone, on, for its resistance
vswitch drain 0 dc 0 ac 1
xswitch drain vdd 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u

.csparam vdd_level={vdd}

.control
set num_threads=1
let best_gain = -100
let best = -1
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
  ac lin 1 2.44g 2.44g
  let value = mean(db(v(out) / 0.5))
  echo "gain_code$&code = $&value"
  if value > best_gain
    let best_gain = value
    let best = code
  end
  let code = code + 1
end
let on_ohm = mean(real(1 / (0 - i(vswitch))))
echo "switch_on_ohm = $&on_ohm"
if best >= 0
  echo "best_code = $&best"
  echo "best_gain_db = $&best_gain"
end
.endc
.end
