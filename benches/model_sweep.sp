* Trivane model: gain at 2.44 GHz at every code, detector off
.include header.spice
.include model_gain.spice

vlow low 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
ngain b0 b1 b2 b3 low gain det gain_card

.csparam vdd_level={vdd}

.control
pre_osdi trivane_model.osdi
set num_threads=1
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
  op
  let gain_db = v(gain)
  echo "model_gain_db_code$&code = $&gain_db"
  destroy
  let code = code + 1
end
echo "sweep_complete = 1"
.endc
.end
