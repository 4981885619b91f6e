* Tank swing at the best code, for the comparator threshold
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.option klu

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* 1 V EMF from 50 ohm, scaled to the 20 mV peak of the -30 dBm tone below
vrf emf 0 dc 0 ac 1
rsource emf rfin 50
xmixer out 0 cap_cmim w=7.5u l=7.5u

* static pins, detector and comparator off as in the small-signal sweep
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
save v(out)
let best_code = -1
let best_peak = 0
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
  let swing = 0.02 * mag(v(out))
  let swing_mv = 1000 * swing
  echo "out_peak_mv_code$&code = $&swing_mv"
  if swing > best_peak
    let best_peak = swing
    let best_code = code
  end
  destroy
  let code = code + 1
end
echo "best_code = $&best_code"
echo "tone_peak_v = $&best_peak"
.endc
.end
