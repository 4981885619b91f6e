* Trivane model parameters and the whole-circuit check, one die
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include die_circuit.spice
* solver options from trivane/model.py, which tries another set when the operating point fails
.include die_options.spice

* die_circuit.spice is trivane_rf flattened by trivane/die.py with a 0 V meter in every block
* pin on out. Each run below gives the whole circuit's gain and the current into each block at
* the same time, so the blocks' figures and the check come from one netlist and one draw.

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

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(out) v(gate) i(vmeter_xcore_out) i(vmeter_xbank_out) i(vmeter_xdet_in) i(vmeter_xrq_out) i(vmeter_xld_out)

* Each ac runs 2.402 to 2.480 GHz in 2 MHz steps, so points 0, 9, 19, 29 and 39 are 2402,
* 2420, 2440, 2460 and 2480 MHz, the frequency in each printed name. The blocks are read at
* the band edges and the tone, and the circuit's gain at the two midpoints too. The meters read the current from out
* into each block, and what they leave of the core's current flows into the mixer and wiring.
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
  let omega = 2*pi*real(frequency)
  let vout = v(out)
  let vgate = v(gate)
  let gain = db(mag(vout)/0.5)
  let icore = -i(vmeter_xcore_out)
  let ybank = i(vmeter_xbank_out)/vout
  let ydet = i(vmeter_xdet_in)/vout
  let yrq = i(vmeter_xrq_out)/vout
  let yrest = (icore - i(vmeter_xbank_out) - i(vmeter_xdet_in) - i(vmeter_xrq_out) - i(vmeter_xld_out))/vout
  let value = gain[0]
  echo "circuit_gain_db_2402_code$&code = $&value"
  let value = real(vout[0])
  echo "out_re_2402_code$&code = $&value"
  let value = imag(vout[0])
  echo "out_im_2402_code$&code = $&value"
  let value = real(vgate[0])
  echo "gate_re_2402_code$&code = $&value"
  let value = imag(vgate[0])
  echo "gate_im_2402_code$&code = $&value"
  let value = real(icore[0])
  echo "core_re_2402_code$&code = $&value"
  let value = imag(icore[0])
  echo "core_im_2402_code$&code = $&value"
  let value = imag(ybank[0])/omega[0]
  echo "c_2402_code$&code = $&value"
  let value = imag(ybank[0])/real(ybank[0])
  echo "q_2402_code$&code = $&value"
  let value = real(ydet[0])
  echo "g_det_off_2402_code$&code = $&value"
  let value = imag(ydet[0])/omega[0]
  echo "c_det_off_2402_code$&code = $&value"
  let value = real(yrq[0])
  echo "g_rq_2402_code$&code = $&value"
  let value = imag(yrq[0])/omega[0]
  echo "c_rq_2402_code$&code = $&value"
  let value = real(yrest[0])
  echo "g_mixer_2402_code$&code = $&value"
  let value = imag(yrest[0])/omega[0]
  echo "c_mixer_2402_code$&code = $&value"
  let value = gain[19]
  echo "circuit_gain_db_2440_code$&code = $&value"
  let value = real(vout[19])
  echo "out_re_2440_code$&code = $&value"
  let value = imag(vout[19])
  echo "out_im_2440_code$&code = $&value"
  let value = real(vgate[19])
  echo "gate_re_2440_code$&code = $&value"
  let value = imag(vgate[19])
  echo "gate_im_2440_code$&code = $&value"
  let value = real(icore[19])
  echo "core_re_2440_code$&code = $&value"
  let value = imag(icore[19])
  echo "core_im_2440_code$&code = $&value"
  let value = imag(ybank[19])/omega[19]
  echo "c_2440_code$&code = $&value"
  let value = imag(ybank[19])/real(ybank[19])
  echo "q_2440_code$&code = $&value"
  let value = real(ydet[19])
  echo "g_det_off_2440_code$&code = $&value"
  let value = imag(ydet[19])/omega[19]
  echo "c_det_off_2440_code$&code = $&value"
  let value = real(yrq[19])
  echo "g_rq_2440_code$&code = $&value"
  let value = imag(yrq[19])/omega[19]
  echo "c_rq_2440_code$&code = $&value"
  let value = real(yrest[19])
  echo "g_mixer_2440_code$&code = $&value"
  let value = imag(yrest[19])/omega[19]
  echo "c_mixer_2440_code$&code = $&value"
  let value = gain[39]
  echo "circuit_gain_db_2480_code$&code = $&value"
  let value = gain[9]
  echo "circuit_gain_db_2420_code$&code = $&value"
  let value = gain[29]
  echo "circuit_gain_db_2460_code$&code = $&value"
  let value = real(vout[39])
  echo "out_re_2480_code$&code = $&value"
  let value = imag(vout[39])
  echo "out_im_2480_code$&code = $&value"
  let value = real(vgate[39])
  echo "gate_re_2480_code$&code = $&value"
  let value = imag(vgate[39])
  echo "gate_im_2480_code$&code = $&value"
  let value = real(icore[39])
  echo "core_re_2480_code$&code = $&value"
  let value = imag(icore[39])
  echo "core_im_2480_code$&code = $&value"
  let value = imag(ybank[39])/omega[39]
  echo "c_2480_code$&code = $&value"
  let value = imag(ybank[39])/real(ybank[39])
  echo "q_2480_code$&code = $&value"
  let value = real(ydet[39])
  echo "g_det_off_2480_code$&code = $&value"
  let value = imag(ydet[39])/omega[39]
  echo "c_det_off_2480_code$&code = $&value"
  let value = real(yrq[39])
  echo "g_rq_2480_code$&code = $&value"
  let value = imag(yrq[39])/omega[39]
  echo "c_rq_2480_code$&code = $&value"
  let value = real(yrest[39])
  echo "g_mixer_2480_code$&code = $&value"
  let value = imag(yrest[39])/omega[39]
  echo "c_mixer_2480_code$&code = $&value"
  destroy
  let code = code + 1
end

* detector on, with the comparator sampling
* Force is high so the comparator's operating point does not rest on its wake latch.
alter vdet_en dc = $&vdd_level
alter vcmp_en dc = $&vdd_level
alter vforce dc = $&vdd_level
ac lin 40 2.402g 2.48g
let omega = 2*pi*real(frequency)
let ydet = i(vmeter_xdet_in)/v(out)
let value = real(ydet[0])
echo "g_det_on_2402 = $&value"
let value = imag(ydet[0])/omega[0]
echo "c_det_on_2402 = $&value"
let value = real(ydet[19])
echo "g_det_on_2440 = $&value"
let value = imag(ydet[19])/omega[19]
echo "c_det_on_2440 = $&value"
let value = real(ydet[39])
echo "g_det_on_2480 = $&value"
let value = imag(ydet[39])/omega[39]
echo "c_det_on_2480 = $&value"
echo "die_complete = 1"
.endc
.end
