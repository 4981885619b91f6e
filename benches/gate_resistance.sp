Trivane M1 gate input resistance at 2.44 GHz, core alone
.include header.spice
.include cells.spice

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0
xbias iref en low vbias_dc vbias_dc nbias vdd 0 lna_bias

* core alone, with M1's source and drain held at their bias
* mid keeps the DC level that M2 gives it and is grounded for the signal.
xcore gate src out vbias vdd 0 lna_core
vsrc src 0 0
vout out vdd 0
cmid xcore.mid 0 1

* 1 A into g1
iin 0 xcore.g1 dc 0 ac 1

* Rb and Cin follow g1 through a DC block, so they carry no signal current
ebuffer g1_copy 0 xcore.g1 0 1
cblock g1_copy g1_ac 1
rblock g1_ac 0 1g
ebias vbias vbias_dc g1_ac 0 1
egate gate 0 g1_ac 0 1

* copy of Cex on the same swing, whose current is taken out of the drive
ecex cex_drive 0 xcore.g1 0 1
vcex cex_drive cex_plate 0
xcex_copy 0 cex_plate cap_cmim w=15.5u l=15.5u

.control
set num_threads=1

op
let m1_ma = 1000*i(vsrc)
let vg1_v = v(xcore.g1)
let vmid_v = v(xcore.mid)
print m1_ma vg1_v vmid_v

* Input resistance seen at g1, through the g1 wiring. The extracted netlist reads lower
* than the model's own gate resistance below: its cells run with pre_layout=0, which leaves
* the overlap capacitance to the extraction, and Magic puts that wiring on g1, ahead of rg.
ac lin 1 2.44g 2.44g
let omega = 2*pi*2.44e9
let y_gate = (1 - i(vcex))/v(xcore.g1)
let g1_input_resistance_ohm = real(1/y_gate)
let g1_input_conductance_us = 1e6*real(y_gate)
let g1_input_capacitance_ff = 1e15*imag(y_gate)/omega
print g1_input_resistance_ohm g1_input_conductance_us g1_input_capacitance_ff
.endc

* M1's devices as found in the netlist simulated, with the RF model's rg of each in parallel
.include gate_resistance_probes.spice
.end
