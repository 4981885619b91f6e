LNA bias start-up, M1 gate settling after enable

.include circuits/coil.spice

* supply and bias
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100p {vdd})
vdet det_en 0 pwl(0 0 100p {vdd})
ib vdd iref 100u
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

* quiet 50 ohm source and core
rs in 0 50
xlg in gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core

* output tank
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xmix out 0 cap_cmim w=8.16u l=8.16u
xbank out 0 cap_cmim w=27u l=27u
rbank out vdd 1.19k

.control
set num_threads=1

* powered down
op
let idd_off_ua = -1e6*i(vdd)
let vbias_off_mv = 1000*v(vbias)
let nbias_off_mv = 1000*v(nbias)
print idd_off_ua vbias_off_mv nbias_off_mv

* enable at t = 0
* The final value is the mean over 900-1000 ns. The sentinels give a huge
* error if a measure fails.
tran 0.1n 1u 0 0.5n
let g100 = 1e9
let g250 = 1e9
let gfinal = -1e9
meas tran g100 find v(xcore.g1) at=100n
meas tran g250 find v(xcore.g1) at=250n
meas tran gfinal avg v(xcore.g1) from=900n to=1000n
let gate_v = gfinal
let err100_mv = 1000*abs(g100 - gfinal)
let err250_mv = 1000*abs(g250 - gfinal)
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=900n to=1000n
let idd_on_ma = -1000*idd_avg
let out_max_v = vecmax(v(out))
let iref_max_v = vecmax(v(iref))
print gate_v err100_mv err250_mv idd_on_ma out_max_v iref_max_v
.endc
.end
