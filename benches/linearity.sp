* linearity: own trim search in the calibration arrangement, confirmed at both final codes, then a sweep over -30 to +30 ps at both
.param code=12 tr=30p
.param supply_from={vdd}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp
vref ref 0 {vdd}

vsrc1_a src1_a 0 pwl(0 0 1 0)
vsrc2_a src2_a 0 pwl(0 0 1 0)
vsrc1_b src1_b 0 pwl(0 0 1 0)
vsrc2_b src2_b 0 pwl(0 0 1 0)

.control
set num_threads=1
save v(y_a) v(y_b) v(grant_a) v(grant_b) v(half)
let level = @vref[dc]
* the operating point is the idle state, so the pair comes soon after it
let pair = 4n
let lead = pair - 2n
let sample = pair + 15n
* steps of up to 1 ns where nothing moves; the edges set their own steps

* search: pair b starts 1280 ps after pair a, both with in1 leading by 20 ps
let a1 = pair
let a2 = pair + 20p
let b1 = pair + 1280p
let b2 = pair + 1300p
let a1t = a1 + 30p
let a2t = a2 + 30p
let b1t = b1 + 30p
let b2t = b2 + 30p
alter @vsrc1_a[pwl] = [ 0 0 $&a1 0 $&a1t $&level 1 $&level ]
alter @vsrc2_a[pwl] = [ 0 0 $&a2 0 $&a2t $&level 1 $&level ]
alter @vsrc1_b[pwl] = [ 0 0 $&b1 0 $&b1t $&level 1 $&level ]
alter @vsrc2_b[pwl] = [ 0 0 $&b2 0 $&b2t $&level 1 $&level ]
setplot const
let ran = vector(25)*0
let seen_a = vector(25)*0 - 1
let seen_b = vector(25)*0 - 1
let low = 0
let high = 24
while high - low > 1
  let mid = floor((low + high)/2)
  alter vcode dc = $&mid
  tran 50p $&sample 0 1n
  let grant_volts_a = -1
  let grant_volts_b = -1
  meas tran grant_volts_a find v(grant_a) at=$&sample
  meas tran grant_volts_b find v(grant_b) at=$&sample
  let const.seen_a[mid] = grant_volts_a
  let const.seen_b[mid] = grant_volts_b
  let const.ran[mid] = 1
  if grant_volts_a gt level/2
    let low = mid
  else
    let high = mid
  end
  echo search code $&mid grant_a $&grant_volts_a grant_b $&grant_volts_b
  setplot const
end
echo search ended at codes $&low $&high

* confirm: grant_a at the lower code and grant_b at the upper one; the search never runs 0 or 24
let ends = vector(2)
let ends[0] = low
let ends[1] = high
let j = 0
while j < 2
  let c = ends[j]
  if ran[c] eq 0
    alter vcode dc = $&c
    tran 50p $&sample 0 1n
    let grant_volts_a = -1
    let grant_volts_b = -1
    meas tran grant_volts_a find v(grant_a) at=$&sample
    meas tran grant_volts_b find v(grant_b) at=$&sample
    let const.seen_a[c] = grant_volts_a
    let const.seen_b[c] = grant_volts_b
    let const.ran[c] = 1
    echo confirm code $&c grant_a $&grant_volts_a grant_b $&grant_volts_b
  end
  setplot const
  let j = j + 1
end

* sweep at both final codes, both pairs launched together as in use
setplot const
let tins = vector(14)
let codes = vector(14)
let t_ya = vector(14)
let t_yb = vector(14)
let k = 0
let dither = vector(2)
let dither[0] = low
let dither[1] = high
let d = 0
while d < 2
  let c = dither[d]
  alter vcode dc = $&c
  foreach tin -30e-12 -20e-12 -10e-12 0 10e-12 20e-12 30e-12
    let edge1 = pair - $tin/2
    let edge2 = pair + $tin/2
    let top1 = edge1 + 30p
    let top2 = edge2 + 30p
    alter @vsrc1_a[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2_a[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    alter @vsrc1_b[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2_b[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    tran 50p $&sample 0 1n
    let m_ya = -1
    let m_yb = -1
    meas tran m_ya when v(y_a)=v(half) rise=1 from=$&lead
    meas tran m_yb when v(y_b)=v(half) rise=1 from=$&lead
    let const.tins[k] = $tin
    let const.codes[k] = c
    let const.t_ya[k] = m_ya
    let const.t_yb[k] = m_yb
    setplot const
    let k = k + 1
  end
  let d = d + 1
end

* records for the post script
setplot const
set wr_singlescale
set wr_vecnames
let tin = tins
let code = codes
setscale tin
wrdata edges.txt code t_ya t_yb
let vdd = level
let grant_a_low = seen_a[low]
let grant_b_low = seen_b[low]
let grant_a_high = seen_a[high]
let grant_b_high = seen_b[high]
setscale low
wrdata search.txt high vdd grant_a_low grant_b_low grant_a_high grant_b_high
.endc
.end
