* Trivane model parameters: env_detector input admittance, on and off
.include header.spice
.include cells.spice

* supply, reference and the detector's own bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vdet_en det_en 0 {vdd}
vlow low 0 0
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

* detector with the comparator as its load, input at the tank's rest level
* Force is held high so the comparator's operating point does not rest on its wake latch.
vin in 0 dc {vdd} ac 1
xdet in det det_en nbias vdd 0 env_detector
xcmp det low vdd low det_en better nbias vdd 0 sample_comparator

.csparam vdd_level={vdd}

.control
set num_threads=1
let omega = 2*pi*2.44e9
ac lin 1 2.44g 2.44g
let y_det = -i(vin)
let g_det_on = real(y_det)
let c_det_on = imag(y_det)/omega
echo "g_det_on = $&g_det_on"
echo "c_det_on = $&c_det_on"
destroy

alter vdet_en dc=0
ac lin 1 2.44g 2.44g
let y_det = -i(vin)
let g_det_off = real(y_det)
let c_det_off = imag(y_det)/omega
echo "g_det_off = $&g_det_off"
echo "c_det_off = $&c_det_off"
echo "detector_complete = 1"
.endc
.end
