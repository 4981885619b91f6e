* Trivane calibration from enable, whole circuit with tune_ctrl in d_cosim
.include header.spice
.include cells.spice
.include circuits/coil.spice
.include circuits/trivane_rf.spice
.include bank_probes.spice
.include comparator_probes.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* -30 dBm tone from 50 ohm, 20 mV peak EMF
vrf emf 0 dc 0 sin(0 20m 2.44g)
rsource emf rfin 50

* mixer input
xmixer out 0 cap_cmim w=7.5u l=7.5u

* 20 MHz clock and enable, 100 ps edges through the pad resistance
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclock clock_source clk 100
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source en 100
vreset reset_n 0 pwl(0 0 5n 0 5.1n {vdd})
vlow low 0 0

xrf rfin out iref en det_en cmp_en b0 b1 b2 b3 arm force clk better vdd 0 trivane_rf

* controller through bridges, most significant bit first on each vector
abridge_in [low low low low low better en reset_n clk] [d_code3 d_code2 d_code1 d_code0 d_manual d_better d_en d_reset_n d_clk] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_code3 d_code2 d_code1 d_code0 d_manual d_better d_en d_reset_n d_clk] [d_done d_cmp_en d_det_en d_force d_arm d_b3 d_b2 d_b1 d_b0] null controller
.model controller d_cosim simulation="./tune_ctrl.so"
abridge_out [d_done d_cmp_en d_det_en d_force d_arm d_b3 d_b2 d_b1 d_b0]
+ [done_pad cmp_en_pad det_en_pad force_pad arm_pad b3_pad b2_pad b1_pad b0_pad] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* controller outputs through the same pad resistance as the clock
* Without it the step collapsed at the 75 ns clock edge at tt (on the supply's branch) once
* cmp_en moved to the falling edge and the bank's drivers broke before making.
rdone done_pad done 100
rcmp_en cmp_en_pad cmp_en 100
rdet_en det_en_pad det_en 100
rforce force_pad force 100
rarm arm_pad arm 100
rb3 b3_pad b3 100
rb2 b2_pad b2 100
rb1 b1_pad b1 100
rb0 b0_pad b0 100

* trapezoidal at 8 ps: a coarser step warps the tank against the tone
* The run is started from .control so that it can also write the waveforms for the datasheet.
* KLU, because Sparse 1.3 orders the extracted bank's matrix with ten times the fill-in
* abstol 0.1 nA, because Newton could not settle the pA gate current that the b3 bridge
* drives at the 75 ns clock edge, and the step collapsed there at tt
.option method=trap klu abstol=1e-10
.control
tran 8p 1.98u 0 8p
write calibrate_tran.raw
.endc
.save v(out) v(xrf.xcore.g1) v(xrf.det) v(done) v(b0) v(b1) v(b2) v(b3) v(en) v(better) v(arm) v(force) i(vdd)

.meas tran t_enable when v(en)='vdd/2' rise=1
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran held_b0 find v(b0) at=1.95u
.meas tran held_b1 find v(b1) at=1.95u
.meas tran held_b2 find v(b2) at=1.95u
.meas tran held_b3 find v(b3) at=1.95u
* one clock period, 100 ns after done
.meas tran supply_current avg i(vdd) from=1.925u to=1.975u

* largest tank swing; each unit's drain is measured in bank_probes.spice, and the
* StrongARM latch saved by comparator_probes.spice is read from the raw file
.meas tran out_max max v(out)

* det residue of the forced sample: det over the ten tone periods before force falls, less det just before code 1
* The window ends on the clock edge that launches force's fall, because the falling
* switch gate itself kicks det by a few mV for about a nanosecond after it.
.meas tran t_force_end when v(force)='vdd/2' fall=1
.meas tran det_force_end avg v(xrf.det) from=295.902n to=300n
.meas tran det_code0_settled avg v(xrf.det) from=319.262n to=323.36n

* input gate bias, averaged over ten tone periods, when code 0 is sampled (cycle 5) and at the end
.meas tran gate_at_cycle5 avg v(xrf.xcore.g1) from=270.902n to=275n
.meas tran gate_final avg v(xrf.xcore.g1) from=1.975902u to=1.98u
.end
