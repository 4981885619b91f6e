* Comparator threshold, staircase in one run through the real detector
.include header.spice
.include cells.spice
.include threshold_stair.spice
* KLU and a tenfold tighter reltol: the enable and bias nodes stopped on a 1e-22 s step at clock edges in some mismatch samples
* 1 Tohm from every node to ground, because with the drawn blocks KLU found the operating
* point singular at slow_cold and ngspice fell back to a transient one. It leaks the 0.5 pF
* hold node with a 0.5 s time constant, a few uV over the staircase.
.option method=trap klu reltol=1e-4 rshunt=1e12

* The detector is driven at its input by a DC staircase with no tone, so the
* time step follows the 100 ps edges. det then reaches the comparator through
* the detector's own follower, hold node, sink and two-section RC filter, with
* the same output impedance and settling as in the whole circuit.
.param xlevel=0 gain=0.85 enable_start=0
.param win_db=0.4
.csparam tone_level={det_target}

* Steps in dB of the tone above the held level, 0.01 dB apart up to 0.08 dB, so each
* bracket edge is judged within 0.01 dB of the threshold. Measured against the held level,
* the steps read 0.003 to 0.02 dB above these, depending on the corner.
.param level0={vdd+xlevel}
.param level1={vdd+xlevel+win_db*dv_per_db/gain}
.param level2={vdd+xlevel+(win_db+0)*dv_per_db/gain}
.param level3={vdd+xlevel+(win_db+0.01)*dv_per_db/gain}
.param level4={vdd+xlevel+(win_db+0.02)*dv_per_db/gain}
.param level5={vdd+xlevel+(win_db+0.03)*dv_per_db/gain}
.param level6={vdd+xlevel+(win_db+0.04)*dv_per_db/gain}
.param level7={vdd+xlevel+(win_db+0.05)*dv_per_db/gain}
.param level8={vdd+xlevel+(win_db+0.06)*dv_per_db/gain}
.param level9={vdd+xlevel+(win_db+0.07)*dv_per_db/gain}
.param level10={vdd+xlevel+(win_db+0.08)*dv_per_db/gain}
.param level11={vdd+xlevel+(win_db+0.095)*dv_per_db/gain}
.param level12={vdd+xlevel+(win_db+0.11)*dv_per_db/gain}
.param level13={vdd+xlevel+(win_db+0.125)*dv_per_db/gain}
.param level14={vdd+xlevel+(win_db+0.2)*dv_per_db/gain}
.param level15={vdd+xlevel+(win_db+0.3)*dv_per_db/gain}

* supply and the blocks' own bias
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
xbias iref en det_en vbias vbias nbias vdd 0 lna_bias

* controls as tune_ctrl drives them, 100 ps edges, rising clk edge n at n*50 ns
* det_en rises at edge 2 and cmp_en at 2.5, force is high from 4.5 to 5.5, and arm k
* from 4.5+2k to 5.5+2k, so the decision on code k falls on edge 5+2k.
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
rclock clock_source clk 100
vdetector_enable det_en 0 pwl(0 {enable_start} 100.5n {enable_start} 100.6n {vdd})
vcomparator_enable cmp_en 0 pwl(0 {enable_start} 125.5n {enable_start} 125.6n {vdd})
* force is high in the operating points that set det's level, as in a sample, so the
* comparator's wake latch has one state there; without it the drawn comparator's operating
* point failed at slow_hot
vforce force 0 pwl(0 {enable_start} 225n {enable_start} 225.1n {vdd} 275n {vdd} 275.1n 0)
varm arm 0 pulse(0 {vdd} 325n 100p 100p 49.9n 100n 15)

* code 0 at its level, code 1 a clear win, then the rising staircase
vin in 0 pwl(0 {level0} 299.5n {level0} 300.5n {level1}
+ 399.5n {level1} 400.5n {level2}
+ 499.5n {level2} 500.5n {level3}
+ 599.5n {level3} 600.5n {level4}
+ 699.5n {level4} 700.5n {level5}
+ 799.5n {level5} 800.5n {level6}
+ 899.5n {level6} 900.5n {level7}
+ 999.5n {level7} 1000.5n {level8}
+ 1099.5n {level8} 1100.5n {level9}
+ 1199.5n {level9} 1200.5n {level10}
+ 1299.5n {level10} 1300.5n {level11}
+ 1399.5n {level11} 1400.5n {level12}
+ 1499.5n {level12} 1500.5n {level13}
+ 1599.5n {level13} 1600.5n {level14}
+ 1699.5n {level14} 1700.5n {level15})

xdet in det det_en nbias vdd 0 env_detector
cwire_det det 0 5f
xcmp det arm force clk cmp_en better nbias vdd 0 sample_comparator

* run ends about 15 ns after the first win on the staircase
* The watch is a sensing source with an RC behind it, so better is not loaded. It counts
* better only while clk and arm are both high, just after a decision edge, because the latch
* also decides on the edges between, where the controller ignores it, and a step right at the
* threshold can flip there.
bwatch watch_raw 0 v=v(better)*(v(arm) > 0.5*vdd ? 1 : 0)*(v(clk) > 0.5*vdd ? 1 : 0)*(time > 455n ? 1 : 0)
rwatch watch_raw watch 1k
cwatch watch 0 10p

.control
set num_threads=1
save v(det) v(better)

* DC level at the detector input that puts det at the tone's level
alterparam enable_start={vdd}
alterparam xlevel=0
reset
op
alterparam xlevel=0.15
reset
op
let gain_measured = (op2.v(det) - op1.v(det))/0.15
let target_shift = (tone_level - op1.v(det))/gain_measured
alterparam xlevel=$&target_shift
alterparam gain=$&gain_measured
echo "detector_gain = $&gain_measured"
reset
op
let level_error_mv = 1000*(v(det) - tone_level)
echo "det_level_error_mv = $&level_error_mv"

alterparam enable_start=0
reset
let stop_level = 0.8*v(vdd)
stop when v(watch) > $&stop_level
* A 1 ns ceiling moves each step by under 1 uV from 100 ps and takes a third of the time.
tran 20p 1.77u 0 1n
let last = length(time) - 1
let t_end = time[last]
let t_end_ns = 1e9*t_end
echo "t_end_ns = $&t_end_ns"

* held level when code 1's sample ends, then each code's step against it
let unset = -1e3
let held = unset
let won = unset
meas tran held find v(det) at=374.5n
meas tran won find v(better) at=365n
let missing = 0
if held eq unset
  let missing = missing + 1
end
if won eq unset
  let missing = missing + 1
end
let half = 0.5*v(vdd)[0]
let code = 2
let last_code = 15
let tdecide = (250 + 100*last_code)*1e-9 + 12e-9
while tdecide > t_end
  let last_code = last_code - 1
  let tdecide = tdecide - 100e-9
end
while code <= last_code
  let tdecide = (250 + 100*code)*1e-9
  let tpresent = tdecide - 0.5e-9
  let tread = tdecide + 12e-9
  let present = unset
  let decision = unset
  meas tran present find v(det) at=$&tpresent
  meas tran decision find v(better) at=$&tread
  if present eq unset
    let missing = missing + 1
  end
  if decision eq unset
    let missing = missing + 1
  end
  let step_mv = 1000*(present - held)
  let better_flag = decision gt half
  echo "step_mv_code$&code = $&step_mv"
  echo "better_code$&code = $&better_flag"
  let code = code + 1
end
let won_flag = won gt half
echo "better_code1 = $&won_flag"
echo "missing_measures = $&missing"
.endc
.end
