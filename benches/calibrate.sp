* calibrate: whole ftda with gouge_trim in d_cosim from mid-code until it locks, 24 cycles at most
.param tr=30p start=30n
.param supply_from={vdd}
.include $ROOT/benches/fixture.sp

* calibration pairs: in1 leads in2 by 20 ps at both pairs, and pair b starts 1280 ps after pair a
vsrc1_a src1_a 0 pulse(0 {vdd} {start} {tr} {tr} 50n 100n)
vsrc2_a src2_a 0 pulse(0 {vdd} {start+20p} {tr} {tr} 50n 100n)
vsrc1_b src1_b 0 pulse(0 {vdd} {start+1280p} {tr} {tr} 50n 100n)
vsrc2_b src2_b 0 pulse(0 {vdd} {start+1300p} {tr} {tr} 50n 100n)

* trim logic: cal_clk 25 ns after each pair, reset released before the first one, no load
vclk cal_clk 0 pulse(0 {vdd} {start+25n} 100p 100p 50n 100n)
vrst rst_n 0 pwl(0 0 {start} 0 {start+100p} {vdd})
ven cal_en 0 {vdd}
vload load 0 0
acal_in [load load load load load load cal_en grant_b grant_a rst_n cal_clk] [load_code4_d
+ load_code3_d load_code2_d load_code1_d load_code0_d load_d cal_en_d grant_b_d grant_a_d rst_n_d
+ clk_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal [load_code4_d load_code3_d load_code2_d load_code1_d load_code0_d load_d cal_en_d grant_b_d
+ grant_a_d rst_n_d clk_d] [locked_d code_d4 code_d3 code_d2 code_d1 code_d0
+ trim_d23 trim_d22 trim_d21 trim_d20 trim_d19 trim_d18 trim_d17 trim_d16 trim_d15
+ trim_d14 trim_d13 trim_d12 trim_d11 trim_d10 trim_d9 trim_d8 trim_d7 trim_d6 trim_d5
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0] trim
.model trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gouge_trim_cosim.vvp"] delay=10p
acal_out [trim_d23 trim_d22 trim_d21 trim_d20 trim_d19 trim_d18 trim_d17 trim_d16 trim_d15
+ trim_d14 trim_d13 trim_d12 trim_d11 trim_d10 trim_d9 trim_d8 trim_d7 trim_d6 trim_d5
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 code_d4 code_d3 code_d2 code_d1 code_d0 locked_d]
+ [trim_q23 trim_q22 trim_q21 trim_q20 trim_q19 trim_q18 trim_q17 trim_q16 trim_q15
+ trim_q14 trim_q13 trim_q12 trim_q11 trim_q10 trim_q9 trim_q8 trim_q7 trim_q6 trim_q5
+ trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 code4 code3 code2 code1 code0 locked] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* trim lines through kit buffers, as from the registers of the logic
xtrim0 trim_n0 trim_q0 vdd 0 sg13g2_buf_1
xtrim1 trim_n1 trim_q1 vdd 0 sg13g2_buf_1
xtrim2 trim_n2 trim_q2 vdd 0 sg13g2_buf_1
xtrim3 trim_n3 trim_q3 vdd 0 sg13g2_buf_1
xtrim4 trim_n4 trim_q4 vdd 0 sg13g2_buf_1
xtrim5 trim_n5 trim_q5 vdd 0 sg13g2_buf_1
xtrim6 trim_n6 trim_q6 vdd 0 sg13g2_buf_1
xtrim7 trim_n7 trim_q7 vdd 0 sg13g2_buf_1
xtrim8 trim_n8 trim_q8 vdd 0 sg13g2_buf_1
xtrim9 trim_n9 trim_q9 vdd 0 sg13g2_buf_1
xtrim10 trim_n10 trim_q10 vdd 0 sg13g2_buf_1
xtrim11 trim_n11 trim_q11 vdd 0 sg13g2_buf_1
xtrim12 trim_n12 trim_q12 vdd 0 sg13g2_buf_1
xtrim13 trim_n13 trim_q13 vdd 0 sg13g2_buf_1
xtrim14 trim_n14 trim_q14 vdd 0 sg13g2_buf_1
xtrim15 trim_n15 trim_q15 vdd 0 sg13g2_buf_1
xtrim16 trim_n16 trim_q16 vdd 0 sg13g2_buf_1
xtrim17 trim_n17 trim_q17 vdd 0 sg13g2_buf_1
xtrim18 trim_n18 trim_q18 vdd 0 sg13g2_buf_1
xtrim19 trim_n19 trim_q19 vdd 0 sg13g2_buf_1
xtrim20 trim_n20 trim_q20 vdd 0 sg13g2_buf_1
xtrim21 trim_n21 trim_q21 vdd 0 sg13g2_buf_1
xtrim22 trim_n22 trim_q22 vdd 0 sg13g2_buf_1
xtrim23 trim_n23 trim_q23 vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(locked) v(half) v(grant_a) v(grant_b)

* The run stops 1 ns after locked rises, or after 24 cycles, where a lock by cycle 20 would show its
* four reversals. Steps of up to 1 ns are allowed in the idle part of each cycle, which gave the
* same codes as 100 ps in 30 % less time.
stop when v(locked) > 0.5
tran 100p 2.46u 0 1n
let t_end = time[length(time)-1]
if t_end < 2.45u
  let t_more = t_end + 1n
  delete all
  stop when time > $&t_more
  resume
  let t_end = time[length(time)-1]
end

* the reset code at 50 ns, then the code after each step, 0.5 ns after its clock edge
let cycles = floor((t_end - 55.5n)/100n) + 2
setplot const
let cycles = tran1.cycles
let codes = vector(cycles)
let lock_flags = vector(cycles)
let k = 0
while k < cycles
  let at_time = 50n
  if k > 0
    let at_time = 55.5n + (k - 1)*100n
  end
  setplot tran1
  meas tran b4 find v(code4) at=$&at_time
  meas tran b3 find v(code3) at=$&at_time
  meas tran b2 find v(code2) at=$&at_time
  meas tran b1 find v(code1) at=$&at_time
  meas tran b0 find v(code0) at=$&at_time
  meas tran flag find v(locked) at=$&at_time
  let level = v(half)[0]*2
  let half_level = level/2
  let value = 16*(b4 gt half_level) + 8*(b3 gt half_level) + 4*(b2 gt half_level)
  let value = value + 2*(b1 gt half_level) + (b0 gt half_level)
  let const.codes[k] = value
  let const.lock_flags[k] = flag gt half_level
  setplot const
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
let cycle = vector(cycles)
let code = codes
let locked = lock_flags
setscale cycle
wrdata codes.txt code locked
.endc
.end
