Trivane lna_bias supply current with the core it biases
.include circuits/coil.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0

* core with its coils, the source at rest
* M1's drain current returns through Ls, so a 0 V source under Ls reads it.
rsource in 0 50
xlg in gate coil l=9.5n
xls src src_return coil l=0.6n
vcore src_return 0 0
xcore gate src out vbias vdd 0 lna_core

* bias, detector and comparator sinks off
xbias iref en low vbias vbias nbias vdd 0 lna_bias

* output tank at code 0, mixer input
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xmixer out 0 cap_cmim w=7.5u l=7.5u
xbank out low low low low vdd 0 cap_bank

.control
set num_threads=1
save i(vdd) i(vcore) v(vbias)

* The current is read from a transient, because a failed operating point would
* silently start one anyway and settle who knows where.
tran 0.2n 400n
let idd_ma = -1
let core_ma = -1
meas tran idd_avg avg i(vdd) from=300n to=400n
meas tran core_avg avg i(vcore) from=300n to=400n
meas tran vbias_v avg v(vbias) from=300n to=400n
if idd_avg < 0 & core_avg > 0
  let idd_ma = -1e3*idd_avg
  let core_ma = 1e3*core_avg
  echo "idd_ma = $&idd_ma"
  echo "core_ma = $&core_ma"
  echo "vbias_v = $&vbias_v"
else
  echo "error: supply or core current has the wrong sign"
  quit 1
end
.endc
.end
