* function: whole ftda at mid-code, power-up ramp then edge pairs of both signs
.param code=12 period=30n high=20n
.param t1=60n tin1=0
.param t2={t1+period} tin2=5p
.param t3={t2+period} tin3=-5p
.param t4={t3+period} tin4=20p
.param t5={t4+period} tin5=-20p
.param t6={t5+period} tin6=0
.param tr=30p
.param supply_from=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp

* in1 rises tin/2 before the pair's midpoint and in2 tin/2 after it
vsrc1 src1 0 pwl(0 0
+ {t1-tin1/2} 0 {t1-tin1/2+tr} {vdd} {t1+high} {vdd} {t1+high+tr} 0
+ {t2-tin2/2} 0 {t2-tin2/2+tr} {vdd} {t2+high} {vdd} {t2+high+tr} 0
+ {t3-tin3/2} 0 {t3-tin3/2+tr} {vdd} {t3+high} {vdd} {t3+high+tr} 0
+ {t4-tin4/2} 0 {t4-tin4/2+tr} {vdd} {t4+high} {vdd} {t4+high+tr} 0
+ {t5-tin5/2} 0 {t5-tin5/2+tr} {vdd} {t5+high} {vdd} {t5+high+tr} 0
+ {t6-tin6/2} 0 {t6-tin6/2+tr} {vdd} {t6+high} {vdd} {t6+high+tr} 0)
vsrc2 src2 0 pwl(0 0
+ {t1+tin1/2} 0 {t1+tin1/2+tr} {vdd} {t1+high} {vdd} {t1+high+tr} 0
+ {t2+tin2/2} 0 {t2+tin2/2+tr} {vdd} {t2+high} {vdd} {t2+high+tr} 0
+ {t3+tin3/2} 0 {t3+tin3/2+tr} {vdd} {t3+high} {vdd} {t3+high+tr} 0
+ {t4+tin4/2} 0 {t4+tin4/2+tr} {vdd} {t4+high} {vdd} {t4+high+tr} 0
+ {t5+tin5/2} 0 {t5+tin5/2+tr} {vdd} {t5+high} {vdd} {t5+high+tr} 0
+ {t6+tin6/2} 0 {t6+tin6/2+tr} {vdd} {t6+high} {vdd} {t6+high+tr} 0)

* both buffer pairs take the same edges, as in use
vtie1_a src1_a src1 0
vtie2_a src2_a src2 0
vtie1_b src1_b src1 0
vtie2_b src2_b src2 0

.control
set num_threads=1
save v(y_a) v(y_b) v(vdd)
* steps of up to 1 ns between the pairs
tran 20p 240n 0 1n
let valid = -1
meas tran valid when v(vdd)=0.7 rise=1
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(y_a) v(y_b)
let start = vector(6)*30n + 60n - 2n
let end = start + 30n
let tin = (vector(6) eq 1)*5p - (vector(6) eq 2)*5p + (vector(6) eq 3)*20p - (vector(6) eq 4)*20p
setscale start
wrdata windows.txt end tin
* edges are judged from where the supply ramp passes 0.7 V
let ramp = valid
let level = 0.7
setscale ramp
wrdata valid.txt level
.endc
.end
