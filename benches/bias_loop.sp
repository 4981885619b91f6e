LNA bias replica loop, phase margin and unity-gain frequency
.include circuits/coil.spice

* Middlebrook double injection at M1R's gate. The replica loop is broken between
* vbias and replica_gate by a 0 V source (voltage injection) and a 0 A source
* (current injection), so both sides keep their own loading and the loop's
* operating point is the closed one. T = (Tv Ti - 1)/(Tv + Ti + 2).
.param vac=1 iac=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vdet det_en 0 {vdd}
vlow low 0 0

* bias with its replica gate brought out
xbias iref en det_en vbias replica_gate nbias vdd 0 lna_bias
vinj replica_gate vbias dc 0 ac {vac}
iinj 0 replica_gate dc 0 ac {iac}

* core with its coils and the 50 ohm source, as in trivane_rf
rsource rfin 0 50
xlg rfin gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core

* output tank at code 7, mixer load
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xbank out vdd vdd vdd low vdd 0 cap_bank
xmixer out 0 cap_cmim w=7.5u l=7.5u
cwire_out out 0 20f

* nbias loads, detector and comparator on
xdet out det det_en nbias vdd 0 env_detector
xcmp det low low low det_en better nbias vdd 0 sample_comparator
cwire_det det 0 5f

.control
set num_threads=1
save v(vbias) v(replica_gate) i(vinj)

* voltage injection, then current injection
ac dec 40 100 100g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100 100g

let tv = -ac1.v(vbias)/ac1.v(replica_gate)
let ti = i(vinj)/(1 - i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
echo "dc_gain_db = $&dc_gain_db"

* The loop must be negative feedback at low frequency, so its phase there
* starts near 0 and not near 180.
let unity = -1
let phase = -999
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
if unity > 0 & abs(dc_phase_deg) < 10
  let margin = 180 + phase
  echo "unity_gain_hz = $&unity"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
