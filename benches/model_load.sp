* Trivane model parameters: Rq and the mixer load with the wiring at out
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* Rq across Ld, as placed in trivane_rf
vrq rq_out 0 dc {vdd} ac 1
xrq rq_out vdd 0 rppd w=2u l=4.5u

* mixer input and the estimated wiring at out
vmixer mixer_out 0 dc {vdd} ac 1
xmixer mixer_out 0 cap_cmim w=7.5u l=7.5u
cwire_out mixer_out 0 20f

.control
set num_threads=1
let omega = 2*pi*2.44e9
ac lin 1 2.44g 2.44g
let y_rq = -i(vrq)
let y_mixer = -i(vmixer)
let g_rq = real(y_rq)
let c_rq = imag(y_rq)/omega
let g_mixer = real(y_mixer)
let c_mixer = imag(y_mixer)/omega
echo "g_rq = $&g_rq"
echo "c_rq = $&c_rq"
echo "g_mixer = $&g_mixer"
echo "c_mixer = $&c_mixer"
echo "load_complete = 1"
.endc
.end
