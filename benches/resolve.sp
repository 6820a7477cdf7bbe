* resolve: latest generator edge after the later input, codes 0 and 24, inputs from -2 ns to +2 ns
.param code=0 tr=30p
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

* an edge that never comes counts as the whole window of 25 ns
.control
set num_threads=1
save v(y_a) v(y_b) v(half) v(in1_a) v(in2_a)
let level = @vref[dc]
* the operating point is the idle state, so the pair comes soon after it; in1 leads by 2 ns at most
let pair = 5n
let lead = pair - 2n
let window = 25n
let stop = pair + window + 1n
* steps of up to 1 ns where nothing moves; the edges set their own steps
let latest = 0
foreach code 0 24
  alter vcode dc = $code
  foreach tin -2e-9 -30e-12 0 30e-12 2e-9
    let edge1 = pair - $tin/2
    let edge2 = pair + $tin/2
    let top1 = edge1 + 30p
    let top2 = edge2 + 30p
    alter @vsrc1[pwl] = [ 0 0 $&edge1 0 $&top1 $&level 1 $&level ]
    alter @vsrc2[pwl] = [ 0 0 $&edge2 0 $&top2 $&level 1 $&level ]
    tran 50p $&stop 0 1n
    let later = max(edge1, edge2) + 15p
    let m_ya = -1
    let m_yb = -1
    meas tran m_ya when v(y_a)=v(half) rise=1 from=$&lead
    meas tran m_yb when v(y_b)=v(half) rise=1 from=$&lead
    if m_ya lt 0
      echo code $code tin $tin: y_a never rose, counted as the whole window
      let m_ya = later + window
    end
    if m_yb lt 0
      echo code $code tin $tin: y_b never rose, counted as the whole window
      let m_yb = later + window
    end
    let delay = max(m_ya, m_yb) - later
    echo code $code tin $tin delay $&delay
    if delay gt latest
      let latest = delay
    end
  end
end
let latest_ns = latest*1e9
echo latest_ns = $&latest_ns
.endc
.end
