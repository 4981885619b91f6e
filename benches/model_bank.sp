* Trivane model parameters: cap_bank alone at every code
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xbank out b0 b1 b2 b3 vdd 0 cap_bank

* out rests at vdd through Ld in the whole circuit
vout out 0 dc {vdd} ac 1

.csparam vdd_level={vdd}

.control
set num_threads=1
let omega = 2*pi*2.44e9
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
  let y_bank = -i(vout)
  let c_code = imag(y_bank)/omega
  let q_code = imag(y_bank)/real(y_bank)
  echo "c_code$&code = $&c_code"
  echo "q_code$&code = $&q_code"
  destroy
  let code = code + 1
end
echo "bank_complete = 1"
.endc
.end
