* loop: keeper loop of one generator broken at s, frozen at the slow-phase bias, codes 0, 12 and 24
.param code=0
.include $ROOT/spice/trim_bank.spice
vsupply vdd 0 {vdd}

* both inputs high and r held where the slow phase at zero input interval runs
vin1 in1 0 {vdd}
vin2 in2 0 {vdd}
vr r 0 {0.75*vdd}

* the break: a short at dc, open at the test frequencies, with the test signal on the keeper side
lbreak sd s 1
cinject s inject 1
vinject inject 0 dc 0 ac 1

* k is cut from its diode while in2 is high, so the frozen bias holds it at its idle level, which an
* operating point with in2 low gives; the inductor leaves it free at the test frequencies
vkhold khold 0 0
rkhold khold kheld 1e15
lkhold kheld k 1

xfog in1 in2 y r s sd k vdd 0 fog
xbank r k trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd 0 trim_bank
xload load y vdd 0 sg13g2_inv_1
.include sg13g2_stdcell.spice
.include $ROOT/benches/trim_sources.sp

.control
set num_threads=1
alter vin2 dc = 0
op
let k_idle = v(k)
alter vkhold dc = $&k_idle
alter rkhold = 1
alter vin2 dc = @vsupply[dc]
setplot const
let worst = 180
foreach code 0 12 24
  alter vcode dc = $code
  ac dec 20 1e5 1e12
  let loop = -v(sd)/v(s)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  let dc_gain_db = gain_db[0]
  if dc_gain_db gt 0
    meas ac crossing when gain_db=0 fall=1
    meas ac phase_at find phase_deg at=crossing
    let margin = 180 + phase_at
  else
    let margin = 180
  end
  echo code $code dc loop gain $&dc_gain_db dB, phase margin $&margin
  if margin lt worst
    let worst = margin
  end
end
echo phase_margin_deg = $&worst
.endc
.end
