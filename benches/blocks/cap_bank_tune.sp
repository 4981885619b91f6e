cap_bank tuning range of the output tank
.include circuits/coil.spice

.param code=0
.param bit0={floor(code)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

vsup vdd 0 {vdd}
vbank vdd_bank 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* Tank, with one 250 fF MIM standing in for the core, mixer, detector and wires
xld out vdd coil l=3.3n
xrq out vdd 0 rppd w=4u l=7u
xrest out 0 cap_cmim w=12.8u l=12.8u
xbank out b0 b1 b2 b3 vdd_bank 0 cap_bank
iin 0 out dc 0 ac 1

* Bank alone for its admittance
vprobe probe 0 dc {vdd} ac 1
xprobe probe b0 b1 b2 b3 vdd_bank 0 cap_bank

* Bit 3 branch on, for its Q
vmsb msb 0 dc {vdd} ac 1
xmsb1 msb vdd_bank 0 0 cap_bank_unit
xmsb2 msb vdd_bank 0 0 cap_bank_unit
xmsb3 msb vdd_bank 0 0 cap_bank_unit
xmsb4 msb vdd_bank 0 0 cap_bank_unit
xmsb5 msb vdd_bank 0 0 cap_bank_unit
xmsb6 msb vdd_bank 0 0 cap_bank_unit
xmsb7 msb vdd_bank 0 0 cap_bank_unit
xmsb8 msb vdd_bank 0 0 cap_bank_unit

.control
set num_threads=1

setplot const
let fcodes = vector(16)
let found = 0
let imax = 0

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset

  op
  let ibank = -i(vbank)
  echo "ibank_code$k = $&ibank"
  if abs(ibank) > imax
    let imax = abs(ibank)
  end

* Peak of |Z| where its slope crosses zero
  ac lin 901 2.0e9 2.9e9
  let zmag = vm(out)
  let slope = deriv(zmag)
  let fpeak = -1
  meas ac fpeak when slope=0
  if fpeak > 0
    echo "f_code$k = $&fpeak"
    let fcodes[$k] = fpeak
    let found = found + 1
  end

  ac lin 1 2.44e9 2.44e9
  let ybank = -i(vprobe)
  let cbank = imag(ybank)/(2*pi*2.44e9)*1e15
  let qbank = imag(ybank)/real(ybank)
  echo "cbank_ff_code$k = $&cbank"
  echo "qbank_code$k = $&qbank"
end

let ymsb = -i(vmsb)
let cmsb = imag(ymsb)/(2*pi*2.44e9)*1e15
let qmsb = imag(ymsb)/real(ymsb)
echo "cmsb_ff = $&cmsb"
echo "q_msb = $&qmsb"
echo "ibank_max_a = $&imax"

* Code nearest 2.44 GHz, range and mean LSB
if found = 16
  let tuned = 0
  let nearest = abs(fcodes[0] - 2.44e9)
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if abs(fcodes[$k] - 2.44e9) < nearest
      let nearest = abs(fcodes[$k] - 2.44e9)
      let tuned = $k
    end
  end
  let range_high = (fcodes[0]/2.44e9 - 1)*100
  let range_low = (fcodes[15]/2.44e9 - 1)*100
  let lsb = (fcodes[0] - fcodes[15])/15
  echo "tuned_code = $&tuned"
  echo "range_high_pct = $&range_high"
  echo "range_low_pct = $&range_low"
  echo "lsb_mean_hz = $&lsb"
end
.endc
.end
