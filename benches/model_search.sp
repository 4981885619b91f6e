* Trivane code search on the model, tune_ctrl in d_cosim, 2 us of envelope
.include header.spice
.include model_gain.spice
.include model_comparator.spice

* 20 MHz clock and enable, 100 ps edges, timed as in the transistor calibration
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclock clock_source clk 100
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source en 100
vreset reset_n 0 pwl(0 0 5n 0 5.1n {vdd})
vlow low 0 0

* gain block and comparator; noise_det and noise_hold are seeded sources in model_comparator.spice
ngain b0 b1 b2 b3 det_en gain det gain_card
ncmp det noise_det noise_hold clk arm better force decision comparator_card

* decision latch: taken on the rising clk edge and held to the next, as the StrongARM and SR latch do
abridge_latch [decision clk] [d_decision d_clk] bridge_in
alatch d_decision d_clk null null d_better d_better_n latch
.model latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
abridge_better [d_better] [better] bridge_out

* controller through bridges, most significant bit first on each vector
abridge_in [low low low low low en reset_n] [d_code3 d_code2 d_code1 d_code0 d_manual d_en d_reset_n] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_code3 d_code2 d_code1 d_code0 d_manual d_better d_en d_reset_n d_clk] [d_done d_cmp_en d_det_en d_force d_arm d_b3 d_b2 d_b1 d_b0] null controller
.model controller d_cosim simulation="./tune_ctrl.so"
abridge_out [d_done d_cmp_en d_det_en d_force d_arm d_b3 d_b2 d_b1 d_b0] [done cmp_en det_en force arm b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* With no carrier the step only has to follow the 100 ps edges.
.tran 100p 2.12u 0 500p
.save v(det) v(decision) v(better) v(done) v(b0) v(b1) v(b2) v(b3) v(en) v(arm) v(force)

.meas tran t_enable when v(en)='vdd/2' rise=1
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran held_b0 find v(b0) at=2.02u
.meas tran held_b1 find v(b1) at=2.02u
.meas tran held_b2 find v(b2) at=2.02u
.meas tran held_b3 find v(b3) at=2.02u

.control
pre_osdi trivane_model.osdi
set num_threads=1
run
.endc
.end
