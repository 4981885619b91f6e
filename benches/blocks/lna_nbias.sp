LNA bias, detector reference current and power-down states

* supply and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdet det_en 0 {vdd}
ib vdd iref 100u
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

.control
set num_threads=1

* enabled
op
let nbias_ua = 1e6*@n.xbias.xmn.nsg13_lv_nmos[ids]
let nbias_v = v(nbias)
let vbias_v = v(vbias)
let replica_ua = 1e6*@n.xbias.xm1r.nsg13_lv_nmos[ids]
let copy_ua = 1e6*@n.xbias.xmc.nsg13_lv_nmos[ids]
let bias_ua = -1e6*i(vdd)
print nbias_ua nbias_v vbias_v replica_ua copy_ua bias_ua

* det_en low
alter vdet dc = 0
op
let detoff_nbias_mv = 1000*v(nbias)
let detoff_ua = -1e6*i(vdd)
let supply = v(vdd)
print detoff_nbias_mv detoff_ua

* en low, det_en high
alter ven dc = 0
alter vdet dc = $&supply
op
let off_nbias_mv = 1000*v(nbias)
let off_vbias_mv = 1000*v(vbias)
let off_ua = -1e6*i(vdd)
print off_nbias_mv off_vbias_mv off_ua
.endc
.end
