LNA core and bias, Rollett stability from 0.1 to 10 GHz

.include circuits/coil.spice

.param bank_w=27u bank_c=1.1p

* supply and bias
vdd vdd 0 {vdd}
vsup_en en 0 {vdd}
vsup_det det_en 0 {vdd}
ib vdd iref 100u
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

* port 1 at the source, port 2 at out behind a DC block
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
xlg in gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core
cblock out port2 10n
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* output tank
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xmix out 0 cap_cmim w=8.16u l=8.16u
xbank out 0 cap_cmim w={bank_w} l={bank_w}
rbank out vdd {20/(6.2831853*2.44e9*bank_c)}

.control
set num_threads=1

* Rollett K and delta
sp dec 100 0.1e9 10e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let f_kmin_ghz = vecmax(real(frequency)*(k le k_min))/1e9
let f_dmax_ghz = vecmax(real(frequency)*(mag(delta) ge delta_max))/1e9
print k_min delta_max f_kmin_ghz f_dmax_ghz
.endc
.end
