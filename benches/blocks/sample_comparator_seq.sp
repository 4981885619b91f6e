sample_comparator sequence bench

.param det0=0.7
* det per code, relative to det0
.param code1=3m code2=4m code3=4.1m code4=3m code5=-30m code6=-10m code7=-2m code8=5m
.param code9=5.8m code10=6.6m code11=7.4m code12=8.2m code13=9m code14=9.8m code15=9.6m
* after the sweep: a long loss, a small step for the divider ratio, then a small win
.param code16=-20.2m code17=-18.2m code18=10.8m

.option method=trap

vdd vdd 0 {vdd}
iref 0 nbias 5u
xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* controls with 100 ps edges, rising clock edge n at n*50 ns
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
ven en 0 pwl(0 0 10n 0 10.1n {vdd} 3600n {vdd} 3600.1n 0)
vforce force 0 pwl(0 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0)
varm arm 0 pwl(0 0
+ 325n 0 325.1n {vdd} 375n {vdd} 375.1n 0 425n 0 425.1n {vdd} 475n {vdd} 475.1n 0
+ 525n 0 525.1n {vdd} 575n {vdd} 575.1n 0 625n 0 625.1n {vdd} 675n {vdd} 675.1n 0
+ 725n 0 725.1n {vdd} 775n {vdd} 775.1n 0 825n 0 825.1n {vdd} 875n {vdd} 875.1n 0
+ 925n 0 925.1n {vdd} 975n {vdd} 975.1n 0 1025n 0 1025.1n {vdd} 1075n {vdd} 1075.1n 0
+ 1125n 0 1125.1n {vdd} 1175n {vdd} 1175.1n 0 1225n 0 1225.1n {vdd} 1275n {vdd} 1275.1n 0
+ 1325n 0 1325.1n {vdd} 1375n {vdd} 1375.1n 0 1425n 0 1425.1n {vdd} 1475n {vdd} 1475.1n 0
+ 1525n 0 1525.1n {vdd} 1575n {vdd} 1575.1n 0 1625n 0 1625.1n {vdd} 1675n {vdd} 1675.1n 0
+ 1725n 0 1725.1n {vdd} 1775n {vdd} 1775.1n 0 3525n 0 3525.1n {vdd} 3575n {vdd} 3575.1n 0)

* detector stand-in, code k applied just after rising edge 4+2k, code 0 at edge 2
vdetsrc detsrc 0 pwl(0 {det0}
+ 300.5n {det0} 301.5n {det0+code1} 400.5n {det0+code1} 401.5n {det0+code2}
+ 500.5n {det0+code2} 501.5n {det0+code3} 600.5n {det0+code3} 601.5n {det0+code4}
+ 700.5n {det0+code4} 701.5n {det0+code5} 800.5n {det0+code5} 801.5n {det0+code6}
+ 900.5n {det0+code6} 901.5n {det0+code7} 1000.5n {det0+code7} 1001.5n {det0+code8}
+ 1100.5n {det0+code8} 1101.5n {det0+code9} 1200.5n {det0+code9} 1201.5n {det0+code10}
+ 1300.5n {det0+code10} 1301.5n {det0+code11} 1400.5n {det0+code11} 1401.5n {det0+code12}
+ 1500.5n {det0+code12} 1501.5n {det0+code13} 1600.5n {det0+code13} 1601.5n {det0+code14}
+ 1700.5n {det0+code14} 1701.5n {det0+code15} 1780n {det0+code15} 1781n {det0+code16}
+ 3451n {det0+code16} 3452n {det0+code17} 3500.5n {det0+code17} 3501.5n {det0+code18})
rdet detsrc det 5k
xcdet det 0 cap_cmim w=18.2u l=18.2u

xdut det arm force clk en better nbias vdd 0 sample_comparator

.control
set num_threads=1
save v(vdd) v(better) v(det) v(xdut.hold) v(xdut.sample) v(xdut.clk_n) v(xdut.latch_keep) v(xdut.latch_better) i(vdd)
tran 8p 3900n 0 8p

* decisions at rising edge 5+2k, read 5 ns and 20 ns after it
compose expect values 0 1 1 0 0 0 0 0 1 1 1 1 1 1 1 0
let half = 0.5*v(vdd)[0]
let errors = 0
let k = 1
while k <= 15
  let tdec = (5 + 2*k)*50e-9
  let tearly = tdec + 5e-9
  let tlate = tdec + 20e-9
  let bearly = -10
  let blate = -10
  meas tran bearly find v(better) at=$&tearly
  meas tran blate find v(better) at=$&tlate
  let early = 0
  let late = 0
  if bearly > half
    let early = 1
  end
  if blate > half
    let late = 1
  end
  if bearly < -5
    let early = -1
  end
  if blate < -5
    let late = -1
  end
  let want = expect[k]
  echo better_k$&k = $&late
  echo expect_k$&k = $&want
  if late ne want
    let errors = errors + 1
  end
  if early ne late
    let errors = errors + 1
    echo late_decision_k$&k = 1
  end
  let k = k + 1
end

* the sampling switch must stay open at every code change
let k = 1
let glitch = 0
while k <= 15
  let tcode = (4 + 2*k)*50e-9
  let tfrom = tcode - 2e-9
  let tto = tcode + 5e-9
  let smax = 2
  meas tran smax max v(xdut.sample) from=$&tfrom to=$&tto
  if smax > 0.2
    let glitch = glitch + 1
  end
  let k = k + 1
end
echo sample_glitches = $&glitch
let errors = errors + glitch

* latch clock at each decision edge and at the edge where en falls
* The latch clock is clk_n, low for the whole high half of clk. Every one of these
* edges must give it a full pulse, including the last, since en falls just after it.
let k = 1
let short = 0
while k <= 16
  let tedge = (5 + 2*k)*50e-9
  if k eq 16
    let tedge = 3600e-9
  end
  let tdelay = tedge - 1e-9
  let tlow = 1
  let thigh = 0
  meas tran tlow when v(xdut.clk_n)=$&half fall=1 td=$&tdelay
  meas tran thigh when v(xdut.clk_n)=$&half rise=1 td=$&tdelay
  let width = thigh - tlow
  if width < 24e-9
    let short = short + 1
  end
  if tlow > tedge + 1e-9
    let short = short + 1
  end
  let k = k + 1
end
echo short_clock_pulses = $&short
let errors = errors + short

* no latch clock and no latch output once the gate has shut
let clock_low = -1
let keep_high = 2
let better_high = 2
meas tran clock_low min v(xdut.clk_n) from=3630n to=3900n
meas tran keep_high max v(xdut.latch_keep) from=3630n to=3900n
meas tran better_high max v(xdut.latch_better) from=3630n to=3900n
let off_pulses = 0
if clock_low < 0.9*v(vdd)[0]
  let off_pulses = off_pulses + 1
end
if keep_high > 0.1*v(vdd)[0]
  let off_pulses = off_pulses + 1
end
if better_high > 0.1*v(vdd)[0]
  let off_pulses = off_pulses + 1
end
echo clock_pulses_off = $&off_pulses
let errors = errors + off_pulses

* droop of the held level over 1.6 us, referred to det through the C1 divider
* Every figure below starts at a sentinel, so a measure that fails is counted.
let unset = 1e9
let x1 = unset
let x2 = unset
let x3 = unset
let d2 = unset
let d3 = unset
let bhold = unset
let ion = unset
let ioff = unset
let istat = unset
meas tran x1 find v(xdut.hold) at=1850n
meas tran x2 find v(xdut.hold) at=3450n
meas tran d2 find v(det) at=3450n
meas tran x3 find v(xdut.hold) at=3495n
meas tran d3 find v(det) at=3495n
meas tran bhold find v(better) at=3570n
meas tran ion avg i(vdd) from=1850n to=1950n
meas tran ioff avg i(vdd) from=3800n to=3900n
meas tran istat avg i(vdd) from=3880n to=3898n
let missing = 0
foreach name x1 x2 x3 d2 d3 bhold ion ioff istat
  if $name eq unset
    let missing = missing + 1
  end
end
echo missing_measures = $&missing
let errors = errors + missing

let alpha = (x3 - x2)/(d3 - d2)
let droop = -1000*(x2 - x1)/alpha
echo alpha = $&alpha
echo droop_mv = $&droop

* a small win after the long hold
let held = 0
if bhold > half
  let held = 1
end
echo better_after_hold = $&held
if held ne 1
  let errors = errors + 1
end
echo errors = $&errors

* supply current on, off, and off with the clock low
let ion = -1e6*ion
let ioff = -1e6*ioff
let istat = -1e6*istat
echo i_on_ua = $&ion
echo i_off_ua = $&ioff
echo i_off_static_ua = $&istat
.endc
.end
