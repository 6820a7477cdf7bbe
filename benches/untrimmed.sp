* untrimmed: gain per generator from pairs at -20 and +20 ps, at mid-code and at codes 0 and 24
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
save v(y_a) v(y_b) v(in1_a) v(in2_a) v(half)
let level = @vref[dc]
* the operating point is the idle state, so the pair comes soon after it
let pair = 4n
* steps of up to 1 ns where nothing moves, as in the offset bench
let lead = pair - 2n
let stop = pair + 16n
let tins = vector(6)
let codes = vector(6)
let t_in1 = vector(6)
let t_in2 = vector(6)
let t_ya = vector(6)
let t_yb = vector(6)
setplot const
let k = 0
foreach code 12 0 24
  alter vcode dc = $code
  foreach tin -20e-12 20e-12
    let edge1 = pair - $tin/2
    let edge2 = pair + $tin/2
    let top1 = edge1 + 30p
    let top2 = edge2 + 30p
    alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    tran 50p $&stop 0 1n
    let m_in1 = -1
    let m_in2 = -1
    let m_ya = -1
    let m_yb = -1
    meas tran m_in1 when v(in1_a)=v(half) rise=1 from=$&lead
    meas tran m_in2 when v(in2_a)=v(half) rise=1 from=$&lead
    meas tran m_ya when v(y_a)=v(half) rise=1 from=$&lead
    meas tran m_yb when v(y_b)=v(half) rise=1 from=$&lead
    let const.tins[k] = $tin
    let const.codes[k] = $code
    let const.t_in1[k] = m_in1
    let const.t_in2[k] = m_in2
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
wrdata edges.txt code t_in1 t_in2 t_ya t_yb
.endc
.end
