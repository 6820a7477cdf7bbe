* untrimmed: gain per generator at mid-code from pairs at -20 and +20 ps
.param code=12 tr=30p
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
let pair = 30n
let tins = (vector(3) - 1)*20p
let n = length(tins)
let t_in1 = vector(n)
let t_in2 = vector(n)
let t_ya = vector(n)
let t_yb = vector(n)
setplot const
let k = 0
while k < n
  let edge1 = pair - tins[k]/2
  let edge2 = pair + tins[k]/2
  let top1 = edge1 + 30p
  let top2 = edge2 + 30p
  alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
  alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
  tran 50p 42n
  meas tran m_in1 when v(in1_a)=v(half) rise=1 from=25n
  meas tran m_in2 when v(in2_a)=v(half) rise=1 from=25n
  meas tran m_ya when v(y_a)=v(half) rise=1 from=25n
  meas tran m_yb when v(y_b)=v(half) rise=1 from=25n
  let const.t_in1[k] = m_in1
  let const.t_in2[k] = m_in2
  let const.t_ya[k] = m_ya
  let const.t_yb[k] = m_yb
  setplot const
  let k = k + 1
end
setplot const
set wr_singlescale
set wr_vecnames
let tin = tins
setscale tin
wrdata edges.txt t_in1 t_in2 t_ya t_yb
.endc
.end
