* jitter: charge noise on r over the fast and slow phases of one generator, an estimate from .noise
.param code=12 tr=30p
.include $ROOT/spice/trim_bank.spice
.include sg13g2_stdcell.spice
.include $ROOT/benches/trim_sources.sp
.option sparse
vsupply vdd 0 {vdd}

* phase lengths at zero input interval, from one generator in transient
vedge edge 0 pwl(0 0 1n 0 {1n+tr} {vdd})
xbuf1 edge b1 vdd 0 inbuf
xbuf2 edge b2 vdd 0 inbuf
xtime b1 b2 y_t r_t s_t s_t k_t vdd 0 fog
xbank_t r_t k_t trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8
+ trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd 0 trim_bank
xload_t load_t y_t vdd 0 sg13g2_inv_1

* the same generator at a frozen bias, r held by a source whose current is the noise output;
* in1 low keeps the wide branch on for the fast phase, in1 high turns it off for the slow phase
vin1 in1 0 0
vin2 in2 0 dc {vdd} ac 1
vr r_held 0 {0.875*vdd}
vsense r r_held 0
hsense noise_out 0 vsense 1
* k is cut from its diode while in2 is high, so the frozen bias holds it at the idle level of the
* generator in transient; the inductor leaves it free at the noise frequencies. Through the
* transient, 1 Gohm to half the supply only gives the floating k an operating point (at ss_cold
* the operating point fails without it); the noise runs hold k through 1 ohm
vkhold khold 0 {0.5*vdd}
rkhold khold kheld 1e9
lkhold kheld k 1
xfog in1 in2 y r s s k vdd 0 fog
xbank r k trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd 0 trim_bank
xload load y vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 12n
let half = @vsupply[dc]/2
let m_in = -1
let m_off = -1
let m_end = -1
meas tran m_in when v(b1)=half rise=1
meas tran m_off when v(xtime.shi)=half fall=1
meas tran m_end when v(xtime.rl)=half rise=1
if m_in lt 0 or m_off lt m_in or m_end lt m_off
  echo jitter: phase edges not found
  quit 1
end
let t_d = m_off - m_in
let t_s0 = m_end - m_off
set t_d = $&t_d
set t_s0 = $&t_s0
let k_idle = v(k_t)[0]
alter vkhold dc = $&k_idle
alter rkhold = 1

* charge on r from a current of spectral density s over a window t: s times (sin(pi f t)/(pi f))^2
foreach slow 0 1
  if $slow
    alter vin1 dc = @vsupply[dc]
    alter vr dc = 0.65*@vsupply[dc]
  end
  op
  let current = -v(noise_out)
  set current = $&current
  noise v(noise_out) vin2 dec 20 1e4 1e11
  setplot previous
  let f = frequency
  let window = $t_d
  if $slow
    let window = $t_s0
  end
  let weight = (sin(pi*f*window)/(pi*f))^2
  let density = onoise_spectrum^2*weight
  let n = length(f)
  let strip = (density[1,n-1] + density[0,n-2])/2*(f[1,n-1] - f[0,n-2])
  let charge = sqrt(mean(strip)*length(strip))
  if $slow
    set i_slow = $current
    set q_slow = $&charge
  else
    set i_fast = $current
    set q_fast = $&charge
  end
end

* a charge error dq on r moves a generator's edge by dq/I_s, whose gain is I_f/I_s - 1/2;
* two independent generators give the output interval at twice the gain
let i_f = $i_fast - $i_slow
let gain = i_f/$i_slow - 0.5
let q_total = sqrt($q_fast^2 + $q_slow^2)
let input_rms = sqrt(2)*q_total/$i_slow/(2*gain)
let t_d_ps = $t_d*1e12
let t_s0_ns = $t_s0*1e9
let i_fast_ua = $i_fast*1e6
let i_slow_ua = $i_slow*1e6
let charge_fast_ac = $q_fast*1e18
let charge_slow_ac = $q_slow*1e18
let input_rms_fs = input_rms*1e15
echo t_d_ps = $&t_d_ps
echo t_s0_ns = $&t_s0_ns
echo i_fast_ua = $&i_fast_ua
echo i_slow_ua = $&i_slow_ua
echo gain_from_currents = $&gain
echo charge_fast_ac = $&charge_fast_ac
echo charge_slow_ac = $&charge_slow_ac
echo input_rms_fs = $&input_rms_fs
.endc
.end
