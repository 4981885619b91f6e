* Trivane model parameters: lna_core with its coils, output held at AC ground
.include header.spice
.include cells.spice
.include circuits/coil.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0

* 1 V EMF from 50 ohm
vrf emf 0 dc 0 ac 1
rsource emf rfin 50

* input network and core, detector bias off as in the small-signal sweep
xlg rfin gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core
xbias iref en low vbias vbias nbias vdd 0 lna_bias

* The drain sits on a source at vdd, so i(vout) is the short-circuit output
* current. The second run drives the drain instead, for the output admittance.
vout out 0 dc {vdd} ac 0

.control
set num_threads=1
let omega = 2*pi*2.44e9

* forward: input network and transconductance
ac lin 1 2.44g 2.44g
let a_in = mag(v(gate))/0.5
let gm = mag(i(vout))/mag(v(gate))
echo "a_in = $&a_in"
echo "gm = $&gm"
destroy

* reverse: the core's own admittance at its drain
alter vrf acmag=0
alter vout acmag=1
ac lin 1 2.44g 2.44g
let y_out = -i(vout)
let g_out = real(y_out)
let c_out = imag(y_out)/omega
echo "g_out = $&g_out"
echo "c_out = $&c_out"
echo "core_complete = 1"
.endc
.end
