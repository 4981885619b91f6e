* Trivane RF path: core, coils, tank, bank, detector, comparator and bias

.subckt trivane_rf rfin out iref en det_en cmp_en b0 b1 b2 b3 arm force clk better vdd vss

* input match
xlg rfin gate coil l=9.5n
xls src vss coil l=0.6n

* core and its bias
xcore gate src out vbias vdd vss lna_core
xbias iref en det_en vbias vbias nbias vdd vss lna_bias

* output tank
* Rq sets the loaded Q near 5 and the gain near 24.5 dB at tt.
xld out vdd coil l=3.3n
xrq out vdd vss rppd w=2u l=4.5u

* tuning
xbank out b0 b1 b2 b3 vdd vss cap_bank
xdet out det det_en nbias vdd vss env_detector
xcmp det arm force clk cmp_en better nbias vdd vss sample_comparator

* wiring
cwire_out out vss 20f
cwire_det det vss 5f
.ends trivane_rf
