Trivane core noise figure at 2.44 GHz with its coils, bias, tank and bank
.include circuits/coil.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vlow low 0 0

* 50 ohm source
* Rs is noiseless and its 290 K noise is added back in the NF formula,
* because the bench temperature follows the corner.
vrf emf 0 dc 0 ac 1
rsource emf in 50 noisy=0

* core, coils and bias
xlg in gate coil l=9.5n
xls src 0 coil l=0.6n
xcore gate src out vbias vdd 0 lna_core
xbias iref en low vbias vbias nbias vdd 0 lna_bias

* output tank and mixer input
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=2u l=4.5u
xmixer out 0 cap_cmim w=7.5u l=7.5u
xbank out b0 b1 b2 b3 vdd 0 cap_bank
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

.csparam vdd_level={vdd}

.control
set num_threads=1

* bank code with the largest gain at 2.44 GHz
let best_code = -1
let best_gain = -1000
let code = 0
while code < 16
  let bit0 = vdd_level * (code % 2)
  let bit1 = vdd_level * (floor(code / 2) % 2)
  let bit2 = vdd_level * (floor(code / 4) % 2)
  let bit3 = vdd_level * (floor(code / 8) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  ac lin 1 2.44g 2.44g
  let gain_code = db(v(out)/0.5)
  if gain_code > best_gain
    let best_gain = gain_code
    let best_code = code
  end
  let code = code + 1
end
if best_code < 0
  echo "error: no code gave a gain"
  quit 1
end

* figures at the chosen code
let bit0 = vdd_level * (best_code % 2)
let bit1 = vdd_level * (floor(best_code / 2) % 2)
let bit2 = vdd_level * (floor(best_code / 4) % 2)
let bit3 = vdd_level * (floor(best_code / 8) % 2)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
ac lin 1 2.44g 2.44g
let gain_db = db(v(out)/0.5)
let s11_db = db(2*v(in) - 1)
let code = best_code
print code gain_db s11_db

* worst S11 over the band at the chosen code
ac lin 79 2.402g 2.480g
let s11_band_db = vecmax(db(2*v(in) - 1))
print s11_band_db

noise v(out) vrf lin 1 2.44g 2.44g 1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
