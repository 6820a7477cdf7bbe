* fastphase: fast phase of generator a at mid-code, T_d and the settling of the wide branch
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
save v(half) v(xdut.b1_a) v(xdut.b2_a) v(xdut.xcore.xfog_a.shi) v(xdut.xcore.xfog_a_shi)
+ v(xdut.xcore.xfog_a.nw) v(xdut.xcore.xfog_a_nw)
let level = @vref[dc]
* Fast phase of generator a at mid-code. With in2 200 ps ahead the wide branch runs long enough to
* settle, and at tin = +30 ps the delay buffer turns it off. No device current is probed, so that
* the extracted core runs the same deck: nw, the foot of MWF whose gate is at vdd, stands for the
* branch current. MWF runs in triode there and its current grows less than in proportion to nw,
* so nw within 1 % of its final value holds the current within 1 %. The final value is a line fitted
* 100 to 140 ps after b2, because the settled current still falls with r; the current bends with r, so
* the settling time moves by about 5 ps when that window moves by 10 ps.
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
