sample_comparator threshold bench

.param det0=0.7 win=3m delta=0

.option method=trap

vdd vdd 0 {vdd}
iref 0 nbias 5u
xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the wake-up cycles are left out, so the forced sample is in cycles 0 and 1
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
ven en 0 {vdd}
vforce force 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0)
varm arm 0 pwl(0 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0)

* code 0 forced, code 1 wins by win, code 2 is delta above code 1
vdetsrc detsrc 0 pwl(0 {det0} 100.5n {det0} 101.5n {det0+win} 200.5n {det0+win} 201.5n {det0+win+delta})
rdet detsrc det 5k
xcdet det 0 cap_cmim w=18.2u l=18.2u

xdut det arm force clk en better nbias vdd 0 sample_comparator

.control
set num_threads=1
save v(vdd) v(better)
set failed = 0

* bisect delta for the decision at rising edge 5, once after a forced sample and once after a win
foreach case 0 3m
  alterparam win = $case
  set lo = -1e-3
  set hi = 2e-3
  let n = 0
  while n < 10
    let mid = ($lo + $hi)/2
    alterparam delta = $&mid
    reset
    tran 8p 275n 0 8p
    let b = -10
    meas tran b find v(better) at=270n
    if b < -5
      let count = $failed + 1
      set failed = $&count
    end
    if b > 0.5*v(vdd)[0]
      set hi = $&mid
    else
      set lo = $&mid
    end
    let n = n + 1
    destroy tran1
  end
  let thr = 500*($lo + $hi)
  if $case eq 0
    echo threshold_forced_mv = $&thr
  else
    echo threshold_mv = $&thr
  end
end
echo failed_runs = $failed
.endc
.end
