* Detector settling after a 1 dB step of the tank swing, up and then back down
.include header.spice
.include cells.spice
.include detector_tone.spice
.option method=trap klu

* supply and the detector's own bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
xbias iref en en vbias vbias nbias vdd 0 lna_bias

* Tank swing at the tuned code, 1 dB up at rise_at and back at fall_at, each step a tanh of
* about 100 ps. A PWL's corner on the 8 ps grid stopped the run on a 1e-23 s step at 125 ns.
.param edge=50p
.func envelope(t) {1 + (step_ratio - 1)*0.5*(tanh((t - rise_at)/edge) - tanh((t - fall_at)/edge))}
bin in 0 v={vdd} + {tone_peak}*envelope(time)*sin(2*pi*2.44e9*time)

* The comparator is the load, with force high so its sampling switch stays closed.
vlow low 0 0
xdet in det en nbias vdd 0 env_detector
xcmp det low vdd low en better nbias vdd 0 sample_comparator

.csparam stop_time={stop_at}

.control
set num_threads=1
save v(det)
tran 8p $&stop_time 0 8p
write detector.raw v(det)
echo "tran_complete = 1"
.endc
.end
