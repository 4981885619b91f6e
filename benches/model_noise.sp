* Trivane model parameters: the comparator's sampling capacitance and det noise
.include header.spice
.include cells.spice

* supply, reference and the detector's own bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0
xbias iref en en vbias vbias nbias vdd 0 lna_bias

* comparator on, driven at its det pin
* Force is held high, which closes the zero switch whatever state the operating
* point leaves the wake latch in, so the pin shows the hold capacitor as it does
* while a sample is taken.
vdrive drive 0 dc 0.85 ac 1
xcmp drive low vdd low en better nbias vdd 0 sample_comparator

* detector at the tank's rest level, loaded by that sampling capacitance
vin in 0 dc {vdd} ac 0
xdet in det en nbias vdd 0 env_detector
cload det 0 1p

.control
set num_threads=1
ac lin 1 10meg 10meg
let c_sample = imag(-i(vdrive))/(2*pi*10e6)
echo "c_sample = $&c_sample"
alter cload = $&c_sample

* Noise slower than 1 MHz is common to the held and present levels over a sweep.
noise v(det) vin dec 20 1meg 20g
setplot noise2
let det_noise_v = onoise_total
echo "det_noise_v = $&det_noise_v"
echo "noise_complete = 1"
.endc
.end
