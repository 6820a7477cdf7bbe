* powerup: output interval of +20 ps pairs every 100 ns from the supply ramp on, at mid-code
.param code=12 tr=30p high=50n period=100n
.param supply_from=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp

* thirty pairs, the first 40 ns after the start of the 20 ns supply ramp; in1 leads by 20 ps
vsrc1 src1 0 pulse(0 {vdd} 40n {tr} {tr} {high} {period})
vsrc2 src2 0 pulse(0 {vdd} {40n+20p} {tr} {tr} {high} {period})
vtie1_a src1_a src1 0
vtie2_a src2_a src2 0
vtie1_b src1_b src1 0
vtie2_b src2_b src2 0

.control
set num_threads=1
save v(y_a) v(y_b) v(half)
let pairs = 30
let stop = 40n + pairs*100n
tran 50p $&stop 0 1n
let intervals = vector(pairs)
let k = 0
while k < pairs
  let from = 39n + k*100n
  let m_ya = -1
  let m_yb = -1
  meas tran m_ya when v(y_a)=v(half) rise=1 from=$&from
  meas tran m_yb when v(y_b)=v(half) rise=1 from=$&from
  if m_ya < from or m_yb < from
    echo missing edge in pair $&k
    quit 1
  end
  let intervals[k] = m_ya - m_yb
  let k = k + 1
end

* the first pair after which every interval lies within 0.5 % of the last one
let last = intervals[pairs - 1]
let settled = pairs - 1
let k = pairs - 2
while k ge 0
  if abs(intervals[k] - last) gt 0.005*abs(last)
    break
  end
  let settled = k
  let k = k - 1
end
let first_ps = intervals[0]*1e12
let last_ps = last*1e12
echo first_interval_ps = $&first_ps
echo last_interval_ps = $&last_ps
echo settled_pairs = $&settled
.endc
.end
