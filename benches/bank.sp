* Trivane bank range: gain peak of the whole circuit at codes 0 and 15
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

.csparam vdd_level={vdd}

.control
set num_threads=1
let band_low = 2.402e9
let band_high = 2.480e9
let peaks = vector(2)
let found = 0
let slot = 0

foreach code 0 15
  let level = vdd_level * ($code / 15)
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vb3 dc = $&level

* Coarse sweep for the peak, then a 0.1 MHz sweep about it
  ac lin 601 1.9e9 3.1e9
  let coarse = -1
  meas ac coarse max_at vm(out)
  if coarse > 0
    let start = coarse - 10e6
    let stop = coarse + 10e6
    ac lin 201 $&start $&stop
    let slope = deriv(vm(out))
    let fine = -1
    meas ac fine when slope=0 fall=1
    if fine > 0
      let peaks[slot] = fine
      let found = found + 1
    end
  end
  let slot = slot + 1
end

if found = 2
  let peak_low_code = peaks[0] / 1e6
  let peak_high_code = peaks[1] / 1e6
  let above = (peaks[0] - band_high) / 1e6
  let below = (band_low - peaks[1]) / 1e6
  let margin = above
  if below < above
    let margin = below
  end
  echo "peak_code0_mhz = $&peak_low_code"
  echo "peak_code15_mhz = $&peak_high_code"
  echo "range_margin_mhz = $&margin"
end
.endc
.end
