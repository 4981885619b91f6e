LNA core and bias, small-signal gain, match, noise and output capacitance

.include circuits/coil.spice

.param lg=9.5n ls=0.6n ld=3.3n
.param rq_w=2u rq_l=4.5u
.param bank_w=27u
.param bank_c=1.1p bank_q=20

* The bank stand-in is 1.1 pF at tt, the mid-code value that centres the gain
* peak on 2.44 GHz. Its loss is a parallel resistor for a branch Q of 20, tied
* to vdd so that it carries no DC. Rq (rppd 2 x 4.5 um, 620 ohm) sets the gain.

* supply and bias
vdd vdd 0 {vdd}
vsup_en en 0 {vdd}
vsup_det det_en 0 {vdd}
ib vdd iref 100u
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

* 50 ohm source
* Rs is noiseless and its 290 K noise is added back in the NF formula, because
* the bench temperature follows the corner. An instance temp on a resistor is
* not a way out, since ngspice then computes its noise 27 K too hot.
vs emf 0 dc 0 ac 1
rs emf in 50 noisy=0
xlg in gate coil l={lg}
xls src 0 coil l={ls}
xcore gate src out vbias vdd 0 lna_core

* output tank
xld out vdd coil l={ld}
xrq out vdd 0 rppd w={rq_w} l={rq_l}
xmix out 0 cap_cmim w=8.16u l=8.16u
xbank out 0 cap_cmim w={bank_w} l={bank_w}
rbank out vdd {bank_q/(6.2831853*2.44e9*bank_c)}

* second core with no tank, for its own output capacitance
* It has its own supply and bias, so it adds nothing to idd or to the noise.
vdd2 vdd2 0 {vdd}
ib2 vdd2 iref2 100u
xbias2 iref2 vdd2 vdd2 vbias2 vbias2 nbias2 vdd2 0 lna_bias
rs2 in2 0 50
xlg2 in2 gate2 coil l={lg}
xls2 src2 0 coil l={ls}
xcore2 gate2 src2 out2 vbias2 vdd2 0 lna_core
vprobe out2 0 dc {vdd} ac 1

.control
set num_threads=1

* operating point
op
let idd_ma = -1000*i(vdd)
let core_ma = 1000*(@n.xcore.xm1a.nsg13_lv_nmos[ids] + @n.xcore.xm1b.nsg13_lv_nmos[ids] + @n.xcore.xm1c.nsg13_lv_nmos[ids] + @n.xcore.xm1d.nsg13_lv_nmos[ids] + @n.xcore.xm1e.nsg13_lv_nmos[ids] + @n.xcore.xm1f.nsg13_lv_nmos[ids])
let vbias_v = v(vbias)
let vmid_v = v(xcore.mid)
let vmidr_v = v(xbias.midr)
print idd_ma core_ma vbias_v vmid_v vmidr_v

* gain, match and output capacitance
* Band figures use 0/1 masks on the 1 MHz grid rather than .meas, so
* nothing can keep a stale value.
ac lin 1001 1.9e9 2.9e9
let f = real(frequency)
let g = db(v(out)/0.5)
let s11 = db(2*v(in) - 1)
let band = (f ge 2.402e9) * (f le 2.480e9)
let at = (f ge 2.4395e9) * (f le 2.4405e9)
let gain_db = vecmax(g*at - 1000*(1 - at))
let peak_db = vecmax(g)
let peak_ghz = vecmax(f*(g ge peak_db))/1e9
let ripple_db = vecmax(g*band - 1000*(1 - band)) - vecmin(g*band + 1000*(1 - band))
let s11_db = vecmax(s11*band - 1000*(1 - band))
let yout = -i(vprobe)
let cout = imag(yout)/(2*pi*f)
let core_cout_ff = 1e15*vecmax(cout*at - 1*(1 - at))
let core_gout_us = 1e6*vecmax(real(yout)*at - 1*(1 - at))
let zin = 50*v(in)/(1 - v(in))
let zin_re = vecmax(real(zin)*at - 1e6*(1 - at))
let zin_im = vecmax(imag(zin)*at - 1e6*(1 - at))
print zin_re zin_im
print gain_db peak_db peak_ghz ripple_db s11_db core_cout_ff core_gout_us

* noise figure
noise v(out) vs lin 1 2.44e9 2.44e9 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
