* offset: input interval at which both generator edges coincide, at mid-code; the offset at other
* codes comes from make calibrated-mismatch, outside CI
.param code=12 tr=30p
.param supply_from={vdd}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp
vref ref 0 {vdd}

vsrc1 src1 0 pwl(0 0 1 0)
vsrc2 src2 0 pwl(0 0 1 0)
vtie1_a src1_a src1 0
vtie2_a src2_a src2 0
vtie1_b src1_b src1 0
vtie2_b src2_b src2 0

.control
set num_threads=1
save v(y_a) v(y_b) v(half)
let level = @vref[dc]
* the operating point is the idle state, so the pair comes soon after it
let pair = 4n
* steps of up to 1 ns where nothing moves; against 50 ps steps this moved the offset of three
* mismatch samples at tt by under 0.002 ps and cut their time by about a quarter
let lead = pair - 2n
let stop = pair + 15n
let tins = vector(3)
let codes = vector(3)
let t_ya = vector(3)
let t_yb = vector(3)
setplot const
let k = 0
foreach code 12
  alter vcode dc = $code
  foreach tin -10e-12 0 10e-12
    let edge1 = pair - $tin/2
    let edge2 = pair + $tin/2
    let top1 = edge1 + 30p
    let top2 = edge2 + 30p
    alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    tran 50p $&stop 0 1n
    let m_ya = -1
    let m_yb = -1
    meas tran m_ya when v(y_a)=v(half) rise=1 from=$&lead
    meas tran m_yb when v(y_b)=v(half) rise=1 from=$&lead
    let const.tins[k] = $tin
    let const.codes[k] = $code
    let const.t_ya[k] = m_ya
    let const.t_yb[k] = m_yb
    setplot const
    let k = k + 1
  end
end
setplot const
set wr_singlescale
set wr_vecnames
let tin = tins
let code = codes
setscale tin
wrdata edges.txt code t_ya t_yb
.endc
.end
