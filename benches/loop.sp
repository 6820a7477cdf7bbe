* loop: keeper loop of one generator broken at s, frozen at the slow-phase bias, codes 0, 12 and 24
.param code=0
.include $ROOT/spice/trim_bank.spice
vref ref 0 {vdd}
vsupply vdd 0 {vdd}

* both inputs high and r held where the slow phase at zero input interval runs
vin1 in1 0 {vdd}
vin2 in2 0 {vdd}
vr r 0 {0.75*vdd}

* the break: a short at dc, open at the test frequencies, with the test signal on the keeper side
lbreak sd s 1
cinject s inject 1
vinject inject 0 dc 0 ac 1

xfog in1 in2 y r s sd vdd 0 fog
xbank r s trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd 0 trim_bank
xload load y vdd 0 sg13g2_inv_1
.include sg13g2_stdcell.spice
vtrim0 trim_n0 0 {code > 0 ? 0 : vdd}
vtrim1 trim_n1 0 {code > 1 ? 0 : vdd}
vtrim2 trim_n2 0 {code > 2 ? 0 : vdd}
vtrim3 trim_n3 0 {code > 3 ? 0 : vdd}
vtrim4 trim_n4 0 {code > 4 ? 0 : vdd}
vtrim5 trim_n5 0 {code > 5 ? 0 : vdd}
vtrim6 trim_n6 0 {code > 6 ? 0 : vdd}
vtrim7 trim_n7 0 {code > 7 ? 0 : vdd}
vtrim8 trim_n8 0 {code > 8 ? 0 : vdd}
vtrim9 trim_n9 0 {code > 9 ? 0 : vdd}
vtrim10 trim_n10 0 {code > 10 ? 0 : vdd}
vtrim11 trim_n11 0 {code > 11 ? 0 : vdd}
vtrim12 trim_n12 0 {code > 12 ? 0 : vdd}
vtrim13 trim_n13 0 {code > 13 ? 0 : vdd}
vtrim14 trim_n14 0 {code > 14 ? 0 : vdd}
vtrim15 trim_n15 0 {code > 15 ? 0 : vdd}
vtrim16 trim_n16 0 {code > 16 ? 0 : vdd}
vtrim17 trim_n17 0 {code > 17 ? 0 : vdd}
vtrim18 trim_n18 0 {code > 18 ? 0 : vdd}
vtrim19 trim_n19 0 {code > 19 ? 0 : vdd}
vtrim20 trim_n20 0 {code > 20 ? 0 : vdd}
vtrim21 trim_n21 0 {code > 21 ? 0 : vdd}
vtrim22 trim_n22 0 {code > 22 ? 0 : vdd}
vtrim23 trim_n23 0 {code > 23 ? 0 : vdd}

.control
set num_threads=1
let level = @vref[dc]
let worst = 180
foreach code 0 12 24
  let j = 0
  while j < 24
    if j lt $code
      alter vtrim$&j dc = 0
    else
      alter vtrim$&j dc = $&level
    end
    let j = j + 1
  end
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
