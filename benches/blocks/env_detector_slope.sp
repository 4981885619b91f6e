env_detector slope, settling, ripple, input capacitance and current
.option method=trap

.param ftone=2.44e9

vsup vdd 0 {vdd}
vdet vdd_det 0 {vdd}
iref vdd nbias 5u
xref nbias nbias 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tone amplitude in volts peak: 60 mV, 80 mV, +1 dB, back, +0.1 dB, 100 mV, 150 mV
vamp amp 0 pwl(0 0.060 100n 0.060 100.1n 0.080 200n 0.080 200.1n 0.0897635 300n 0.0897635 300.1n 0.080
+ 400n 0.080 400.1n 0.0809327 500n 0.0809327 500.1n 0.100 600n 0.100 600.1n 0.150)
bin in 0 v={vdd}+v(amp)*sin(2*pi*ftone*time)
ven en 0 {vdd}
xdet in det en nbias vdd_det 0 env_detector
xload det 0 cap_cmim w=18.1u l=18.1u

* Quiet copies for input capacitance and current
vinon inon 0 dc {vdd} ac 1
vdon vdd_on 0 {vdd}
xon inon deton vdd_on nbias vdd_on 0 env_detector
xloadon deton 0 cap_cmim w=18.1u l=18.1u
vinoff inoff 0 dc {vdd} ac 1
vdoff vdd_off 0 {vdd}
vdisable off 0 0
xoff inoff detoff off nbias vdd_off 0 env_detector
xloadoff detoff 0 cap_cmim w=18.1u l=18.1u

.control
set num_threads=1

* Current on and off
op
let ion = -i(vdon)
let ioff = -i(vdoff)
echo "i_on_a = $&ion"
echo "i_off_a = $&ioff"

* Input capacitance on and off
ac lin 1 2.44e9 2.44e9
let cinon = imag(-i(vinon))/(2*pi*2.44e9)*1e15
let cinoff = imag(-i(vinoff))/(2*pi*2.44e9)*1e15
let cdelta = cinon - cinoff
echo "cin_on_ff = $&cinon"
echo "cin_off_ff = $&cinoff"
echo "cin_change_ff = $&cdelta"

tran 8p 700n 0 8p

* Levels, averaged over the last 10 ns of each step
let done = 0
let level = -1
meas tran level avg v(det) from=90n to=100n
if level > 0
  let det60 = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=190n to=200n
if level > 0
  let det80 = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=290n to=300n
if level > 0
  let det80up = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=390n to=400n
if level > 0
  let det80back = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=490n to=500n
if level > 0
  let det80tenth = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=590n to=600n
if level > 0
  let det100 = level
  let done = done + 1
end
let level = -1
meas tran level avg v(det) from=690n to=700n
if level > 0
  let det150 = level
  let done = done + 1
end

if done = 7
  echo "det_60mv = $&det60"
  echo "det_80mv = $&det80"
  echo "det_100mv = $&det100"
  echo "det_150mv = $&det150"
  let slope = (det80tenth - det80back)*1e3
  echo "slope_mv_per_tenth_db = $&slope"
  let step = (det80up - det80)*1e3
  echo "step_mv_per_db = $&step"

* Settling after the 1 dB steps, as the last time outside a 0.1 mV band
  let window = (time gt 200n) * (time lt 300n)
  let outside = window * (abs(v(det) - det80up) gt 0.1e-3) * (time - 200n)
  let settle = vecmax(outside)*1e9
  echo "settle_up_ns = $&settle"
  let window = (time gt 300n) * (time lt 400n)
  let outside = window * (abs(v(det) - det80back) gt 0.1e-3) * (time - 300n)
  let settle = vecmax(outside)*1e9
  echo "settle_down_ns = $&settle"

* Ripple at 80 mV
  let ripple = -1
  meas tran ripple pp v(det) from=190n to=200n
  let ripple = ripple*1e3
  echo "ripple_mv_pp = $&ripple"
  let ripple = -1
  meas tran ripple pp v(det) from=690n to=700n
  let ripple = ripple*1e3
  echo "ripple_150mv_mv_pp = $&ripple"
end
.endc
.end
