* untrimmed: gain per generator from pairs at -20 and +20 ps, at mid-code and at codes 0 and 24,
* and the settling of generator a's fast phase at mid-code
.param code=12 tr=30p
.param supply_from={vdd}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp
vref ref 0 {vdd}

* Generator a's shi and nw are xfog_a.shi and xfog_a.nw of the core in the schematic and xfog_a_shi
* and xfog_a_nw in the extracted core, which is flat. Each name is tied to ground through 1 TOhm, so
* that both exist in either view, and the control block reads their sum.
rtie_shi xdut.xcore.xfog_a.shi 0 1e12
rtie_shi_flat xdut.xcore.xfog_a_shi 0 1e12
rtie_nw xdut.xcore.xfog_a.nw 0 1e12
rtie_nw_flat xdut.xcore.xfog_a_nw 0 1e12

vsrc1 src1 0 pwl(0 0 1 0)
vsrc2 src2 0 pwl(0 0 1 0)
vtie1_a src1_a src1 0
vtie2_a src2_a src2 0
vtie1_b src1_b src1 0
vtie2_b src2_b src2 0

.control
set num_threads=1
save v(y_a) v(y_b) v(in1_a) v(in2_a) v(half) v(xdut.b1_a) v(xdut.b2_a) v(xdut.xcore.xfog_a.shi)
+ v(xdut.xcore.xfog_a_shi) v(xdut.xcore.xfog_a.nw) v(xdut.xcore.xfog_a_nw)
let level = @vref[dc]
let pair = 30n
let tins = vector(9)
let codes = vector(9)
let t_in1 = vector(9)
let t_in2 = vector(9)
let t_ya = vector(9)
let t_yb = vector(9)
setplot const
let k = 0
foreach code 12 0 24
  alter vcode dc = $code
  foreach tin -20e-12 0 20e-12
    let edge1 = pair - $tin/2
    let edge2 = pair + $tin/2
    let top1 = edge1 + 30p
    let top2 = edge2 + 30p
    alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    tran 50p 50n
    let m_in1 = -1
    let m_in2 = -1
    let m_ya = -1
    let m_yb = -1
    meas tran m_in1 when v(in1_a)=v(half) rise=1 from=25n
    meas tran m_in2 when v(in2_a)=v(half) rise=1 from=25n
    meas tran m_ya when v(y_a)=v(half) rise=1 from=25n
    meas tran m_yb when v(y_b)=v(half) rise=1 from=25n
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

* Fast phase of generator a at mid-code. With in2 200 ps ahead the wide branch runs long enough to
* settle, and at tin = +30 ps the delay buffer turns it off. No device current is probed, so that
* the extracted core runs the same deck: nw, the foot of MWF whose gate is at vdd, stands for the
* branch current. MWF runs in triode there and its current grows less than in proportion to nw,
* so nw within 1 % of its final value holds the current within 1 %. The final value is a line fitted
* 100 to 140 ps after b2, because the settled current still falls with r; the current bends with r, so
* the settling time moves by about 5 ps when that window moves by 10 ps.
alter vcode dc = 12
set wr_singlescale
set wr_vecnames
let low = 0.1 * level
let high = 0.9 * level
foreach tin -200e-12 30e-12
  let edge1 = 1n - $tin/2
  let edge2 = 1n + $tin/2
  let top1 = edge1 + 30p
  let top2 = edge2 + 30p
  alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
  alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
  tran 1p 1.45n 0.75n 1p
  let shi = v(xdut.xcore.xfog_a.shi) + v(xdut.xcore.xfog_a_shi)
  let m_b1 = -1
  let m_b2 = -1
  let m_b2_low = -1
  let m_b2_high = -1
  let m_shi = -1
  let m_shi_high = -1
  let m_shi_low = -1
  meas tran m_b1 when v(xdut.b1_a)=v(half) rise=1
  meas tran m_b2 when v(xdut.b2_a)=v(half) rise=1
  meas tran m_b2_low when v(xdut.b2_a)=$&low rise=1
  meas tran m_b2_high when v(xdut.b2_a)=$&high rise=1
  meas tran m_shi when shi=v(half) fall=1
  meas tran m_shi_high when shi=$&high fall=1
  meas tran m_shi_low when shi=$&low fall=1
  if $tin < 0
    let nw = v(xdut.xcore.xfog_a.nw) + v(xdut.xcore.xfog_a_nw)
    wrdata settle.txt nw
    set settle_b2 = "$&m_b2"
  end
end
echo "settle_b2 fit_from fit_to t_b1 t_b2 t_b2_low t_b2_high t_shi t_shi_high t_shi_low" > window.txt
echo "$settle_b2 100e-12 140e-12 $&m_b1 $&m_b2 $&m_b2_low $&m_b2_high $&m_shi $&m_shi_high $&m_shi_low" >> window.txt
.endc
.end
