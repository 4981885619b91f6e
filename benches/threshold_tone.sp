* Detector slope at the tank swing, 2.44 GHz tone at two levels 0.1 dB apart
.include header.spice
.include cells.spice
.include threshold_tone.spice
.option method=trap klu

* supply and the detector's own bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
xbias iref en en vbias vbias nbias vdd 0 lna_bias

* tank swing, stepped up by 0.1 dB at 80 ns
vamp amp 0 pwl(0 {tone_peak} 80n {tone_peak} 80.1n {tone_peak*1.0115795})
bin in 0 v={vdd}+v(amp)*sin(2*pi*2.44e9*time)

* The comparator's sampling capacitor is the detector's load.
xdet in det en nbias vdd 0 env_detector
xload det 0 cap_cmim w=18u l=18u

.control
set num_threads=1
save v(det)
* 16 ps gives the slope of an 8 ps run within 0.1 % in half the time
tran 16p 130n 0 16p

* Each level is the mean over its last 10 ns. The drift between the two
* 10 ns windows before it shows that det has settled.
let unset = -1
let low = unset
let low_early = unset
let high = unset
let high_early = unset
meas tran low avg v(det) from=70n to=80n
meas tran low_early avg v(det) from=60n to=70n
meas tran high avg v(det) from=120n to=130n
meas tran high_early avg v(det) from=110n to=120n
if low > 0 & low_early > 0 & high > 0 & high_early > 0
  let drift_low_mv = 1000*(low - low_early)
  let drift_high_mv = 1000*(high - high_early)
  echo "det_low_v = $&low"
  echo "det_high_v = $&high"
  echo "drift_low_mv = $&drift_low_mv"
  echo "drift_high_mv = $&drift_high_mv"
end
.endc
.end
