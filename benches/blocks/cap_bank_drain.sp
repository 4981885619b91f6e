cap_bank off-switch drain voltage under a 2.44 GHz swing
.option method=trap

.param period=409.836p

vsup vdd 0 {vdd}
vout out 0 dc {vdd} sin({vdd} 0.2 2.44e9)

* All bits off, all on at 10 ns, all off again at 20 ns
vb0 b0 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
vb1 b1 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
vb2 b2 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
vb3 b3 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)

xbank out b0 b1 b2 b3 vdd 0 cap_bank

.control
set num_threads=1
tran 8p 40n 0 8p

* Largest drain voltage over every unit
let drains = 0
let dmax = 0
let steady = 0
foreach drain xbank.xunit0.drain xbank.xunit1a.drain xbank.xunit1b.drain xbank.xunit2a.drain xbank.xunit2b.drain xbank.xunit2c.drain xbank.xunit2d.drain xbank.xunit3a.drain xbank.xunit3b.drain xbank.xunit3c.drain xbank.xunit3d.drain xbank.xunit3e.drain xbank.xunit3f.drain xbank.xunit3g.drain xbank.xunit3h.drain
  let peak = -1
  let settled = -1
  meas tran peak max v($drain) from=0 to=40n
  meas tran settled max v($drain) from=35n to=40n
  if peak > dmax
    let dmax = peak
  end
  if settled > steady
    let steady = settled
  end
  if peak > 0 & settled > 0
    let drains = drains + 1
  end
end

if drains = 15
  echo "drain_max_v = $&dmax"
  echo "drain_max_settled_v = $&steady"
end

* Bit 3 drain recovery after turn-off at 20 ns
let recovered = -1
meas tran recovered avg v(xbank.xunit3a.drain) from=24.18n to=25n
if recovered > 0
  echo "drain_at_5ns_v = $&recovered"
end
let recovered = -1
meas tran recovered avg v(xbank.xunit3a.drain) from=29.18n to=30n
if recovered > 0
  echo "drain_at_10ns_v = $&recovered"
end
.endc
.end
