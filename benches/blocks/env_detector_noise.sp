env_detector output noise with the input AC grounded
vsup vdd 0 {vdd}
iref vdd nbias 5u
xref nbias nbias 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vin in 0 dc {vdd} ac 1
xdet in det vdd nbias vdd 0 env_detector
xload det 0 cap_cmim w=18.1u l=18.1u

.control
set num_threads=1
noise v(det) vin dec 50 1k 10g
setplot noise2
let total = onoise_total*1e6
echo "det_noise_uv_rms = $&total"
.endc
.end
