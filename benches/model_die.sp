* Trivane model parameters and the whole-circuit check, one die
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include die_circuit.spice
.option klu noopiter

* die_circuit.spice is trivane_rf flattened by trivane/die.py, with each opened pin on a
* link to its node and a probe to one of the sources below. Every figure here comes from
* this one netlist, so the blocks and the whole circuit share one mismatch draw.

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* 1 V EMF from 50 ohm
vrf emf 0 dc 0 ac 1
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* pins, detector and comparator off
ven en 0 {vdd}
vdet_en det_en 0 0
vcmp_en cmp_en 0 0
varm arm 0 0
vforce force 0 0
vclk clk 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* probes, open until a block is measured
vprobe_xcore_out probe_xcore_out 0 dc {vdd} ac 0
vprobe_xbank_out probe_xbank_out 0 dc {vdd} ac 0
vprobe_xbank_b0 probe_xbank_b0 0 0
vprobe_xbank_b1 probe_xbank_b1 0 0
vprobe_xbank_b2 probe_xbank_b2 0 0
vprobe_xbank_b3 probe_xbank_b3 0 0
vprobe_xdet_in probe_xdet_in 0 dc {vdd} ac 0
vprobe_xrq_out probe_xrq_out 0 dc {vdd} ac 0
vprobe_xld_out probe_xld_out 0 dc {vdd} ac 0
rprobe_out out probe_out 1e15
vprobe_out probe_out 0 dc {vdd} ac 0

.csparam vdd_level={vdd}
.csparam closed=1e-3
.csparam opened=1e15

.control
set num_threads=1
save v(out) v(gate) i(vprobe_xcore_out) i(vprobe_xbank_out) i(vprobe_xdet_in) i(vprobe_xrq_out) i(vprobe_out)

* Each ac runs 2.402 to 2.480 GHz in 2 MHz steps, so points 0, 19 and 39 are 2.402,
* 2.44 and 2.480 GHz (f0, f1 and f2 in the printed names).

* whole circuit at every code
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
  ac lin 40 2.402g 2.48g
  let gain = db(mag(v(out))/0.5)
  let value = gain[0]
  echo "circuit_gain_db_f0_code$&code = $&value"
  let value = gain[19]
  echo "circuit_gain_db_f1_code$&code = $&value"
  let value = gain[39]
  echo "circuit_gain_db_f2_code$&code = $&value"
  destroy
  let code = code + 1
end

* core: drain held at vdd for its short-circuit current, then driven for its admittance
alter rlink_xcore_out = $&opened
alter rprobe_xcore_out = $&closed
ac lin 40 2.402g 2.48g
let a_in = mag(v(gate))/0.5
let gm = mag(i(vprobe_xcore_out))/mag(v(gate))
let omega = 2*pi*real(frequency)
let value = a_in[0]
echo "a_in_f0 = $&value"
let value = gm[0]
echo "gm_f0 = $&value"
let value = a_in[19]
echo "a_in_f1 = $&value"
let value = gm[19]
echo "gm_f1 = $&value"
let value = a_in[39]
echo "a_in_f2 = $&value"
let value = gm[39]
echo "gm_f2 = $&value"
destroy
alter vrf acmag = 0
alter vprobe_xcore_out acmag = 1
ac lin 40 2.402g 2.48g
let y = -i(vprobe_xcore_out)
let omega = 2*pi*real(frequency)
let value = real(y[0])
echo "g_out_f0 = $&value"
let value = imag(y[0])/omega[0]
echo "c_out_f0 = $&value"
let value = real(y[19])
echo "g_out_f1 = $&value"
let value = imag(y[19])/omega[19]
echo "c_out_f1 = $&value"
let value = real(y[39])
echo "g_out_f2 = $&value"
let value = imag(y[39])/omega[39]
echo "c_out_f2 = $&value"
destroy
alter vprobe_xcore_out acmag = 0
alter rprobe_xcore_out = $&opened
alter rlink_xcore_out = $&closed

* bank alone, its pins driven straight from the code
alter rlink_xbank_out = $&opened
alter rprobe_xbank_out = $&closed
alter vprobe_xbank_out acmag = 1
alter rlink_xbank_b0 = $&opened
alter rlink_xbank_b1 = $&opened
alter rlink_xbank_b2 = $&opened
alter rlink_xbank_b3 = $&opened
alter rprobe_xbank_b0 = $&closed
alter rprobe_xbank_b1 = $&closed
alter rprobe_xbank_b2 = $&closed
alter rprobe_xbank_b3 = $&closed
let code = 0
while code < 16
  let bit0 = vdd_level * (code % 2)
  let bit1 = vdd_level * (floor(code / 2) % 2)
  let bit2 = vdd_level * (floor(code / 4) % 2)
  let bit3 = vdd_level * (floor(code / 8) % 2)
  alter vprobe_xbank_b0 dc = $&bit0
  alter vprobe_xbank_b1 dc = $&bit1
  alter vprobe_xbank_b2 dc = $&bit2
  alter vprobe_xbank_b3 dc = $&bit3
  ac lin 40 2.402g 2.48g
  let y = -i(vprobe_xbank_out)
  let omega = 2*pi*real(frequency)
  let value = imag(y[0])/omega[0]
  echo "c_f0_code$&code = $&value"
  let value = imag(y[0])/real(y[0])
  echo "q_f0_code$&code = $&value"
  let value = imag(y[19])/omega[19]
  echo "c_f1_code$&code = $&value"
  let value = imag(y[19])/real(y[19])
  echo "q_f1_code$&code = $&value"
  let value = imag(y[39])/omega[39]
  echo "c_f2_code$&code = $&value"
  let value = imag(y[39])/real(y[39])
  echo "q_f2_code$&code = $&value"
  destroy
  let code = code + 1
end
alter vprobe_xbank_out acmag = 0
alter rprobe_xbank_out = $&opened
alter rlink_xbank_out = $&closed
alter rprobe_xbank_b0 = $&opened
alter rprobe_xbank_b1 = $&opened
alter rprobe_xbank_b2 = $&opened
alter rprobe_xbank_b3 = $&opened
alter rlink_xbank_b0 = $&closed
alter rlink_xbank_b1 = $&closed
alter rlink_xbank_b2 = $&closed
alter rlink_xbank_b3 = $&closed

* detector input, on with the comparator sampling, then off
* Force is high so the comparator's operating point does not rest on its wake latch.
alter vrf acmag = 0
alter rlink_xdet_in = $&opened
alter rprobe_xdet_in = $&closed
alter vprobe_xdet_in acmag = 1
alter vdet_en dc = $&vdd_level
alter vcmp_en dc = $&vdd_level
alter vforce dc = $&vdd_level
ac lin 40 2.402g 2.48g
let y = -i(vprobe_xdet_in)
let omega = 2*pi*real(frequency)
let value = real(y[0])
echo "g_det_on_f0 = $&value"
let value = imag(y[0])/omega[0]
echo "c_det_on_f0 = $&value"
let value = real(y[19])
echo "g_det_on_f1 = $&value"
let value = imag(y[19])/omega[19]
echo "c_det_on_f1 = $&value"
let value = real(y[39])
echo "g_det_on_f2 = $&value"
let value = imag(y[39])/omega[39]
echo "c_det_on_f2 = $&value"
destroy
alter vdet_en dc = 0
alter vcmp_en dc = 0
alter vforce dc = 0
ac lin 40 2.402g 2.48g
let y = -i(vprobe_xdet_in)
let omega = 2*pi*real(frequency)
let value = real(y[0])
echo "g_det_off_f0 = $&value"
let value = imag(y[0])/omega[0]
echo "c_det_off_f0 = $&value"
let value = real(y[19])
echo "g_det_off_f1 = $&value"
let value = imag(y[19])/omega[19]
echo "c_det_off_f1 = $&value"
let value = real(y[39])
echo "g_det_off_f2 = $&value"
let value = imag(y[39])/omega[39]
echo "c_det_off_f2 = $&value"
destroy

* Rq alone, then what stays on out (mixer and wiring) with every block and Ld open
alter rlink_xrq_out = $&opened
alter rprobe_xrq_out = $&closed
alter vprobe_xrq_out acmag = 1
alter rlink_xcore_out = $&opened
alter rlink_xbank_out = $&opened
alter rlink_xld_out = $&opened
alter rprobe_out = $&closed
alter vprobe_out acmag = 1
ac lin 40 2.402g 2.48g
let y_rq = -i(vprobe_xrq_out)
let y_mixer = -i(vprobe_out)
let omega = 2*pi*real(frequency)
let value = real(y_rq[0])
echo "g_rq_f0 = $&value"
let value = imag(y_rq[0])/omega[0]
echo "c_rq_f0 = $&value"
let value = real(y_mixer[0])
echo "g_mixer_f0 = $&value"
let value = imag(y_mixer[0])/omega[0]
echo "c_mixer_f0 = $&value"
let value = real(y_rq[19])
echo "g_rq_f1 = $&value"
let value = imag(y_rq[19])/omega[19]
echo "c_rq_f1 = $&value"
let value = real(y_mixer[19])
echo "g_mixer_f1 = $&value"
let value = imag(y_mixer[19])/omega[19]
echo "c_mixer_f1 = $&value"
let value = real(y_rq[39])
echo "g_rq_f2 = $&value"
let value = imag(y_rq[39])/omega[39]
echo "c_rq_f2 = $&value"
let value = real(y_mixer[39])
echo "g_mixer_f2 = $&value"
let value = imag(y_mixer[39])/omega[39]
echo "c_mixer_f2 = $&value"
echo "die_complete = 1"
.endc
.end
