* core: input offset of the drawn ftda_core alone at mid-code, from pairs at -10, 0 and +10 ps
.param code=12
.include sg13g2_stdcell.spice
.include $ROOT/benches/trim_sources.sp
vref ref 0 {vdd}
vhalf half 0 {vdd/2}

* supply through its bond wire and decoupling
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 2
cdecouple vdd 0 50p

* Each input of the core takes the edge of its own input buffer, driven through the pad
* resistance as in gouge_ftda. Both pairs take the same sources, as in use. The buffers are
* simulated from their schematic, since only the core is drawn.
.include $ROOT/build/xschem/inbuf.spice
vsrc1 src1 0 pwl(0 0 1 0)
vsrc2 src2 0 pwl(0 0 1 0)
rin1_a src1 pad1_a 2k
rin2_a src2 pad2_a 2k
rin1_b src1 pad1_b 2k
rin2_b src2 pad2_b 2k
xbuf1_a pad1_a in1_a vdd 0 inbuf
xbuf2_a pad2_a in2_a vdd 0 inbuf
xbuf1_b pad1_b in1_b vdd 0 inbuf
xbuf2_b pad2_b in2_b vdd 0 inbuf

xcore in1_a in2_a in1_b in2_b y_a y_b trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ trim_n6 trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15
+ trim_n16 trim_n17 trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd 0 ftda_core

* each output drives a kit inverter and a wire
xload_a load_a y_a vdd 0 sg13g2_inv_1
xload_b load_b y_b vdd 0 sg13g2_inv_1
cwire_a y_a 0 20f
cwire_b y_b 0 20f

.control
set num_threads=1
save v(y_a) v(y_b) v(half)
let level = @vref[dc]
let pair = 10n
let tins = (vector(3) - 1)*10p
let n = length(tins)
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
  * steps of up to 1 ns where nothing moves; the edges set their own steps
  tran 20p 25n 0 1n
  * a failed measure keeps the value it had, so each edge starts from a time no edge can have
  let m_ya = -1
  let m_yb = -1
  meas tran m_ya when v(y_a)=v(half) rise=1 from=8n
  meas tran m_yb when v(y_b)=v(half) rise=1 from=8n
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
wrdata edges.txt t_ya t_yb
.endc
.end
