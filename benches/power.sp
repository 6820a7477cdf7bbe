* power: supply power at mid-code with 10 MHz edge pairs alternating -20 and +20 ps
.param code=12 tr=30p high=50n
.param t1=30n tin1=-20p
.param t2={t1+100n} tin2=20p
.param t3={t2+100n} tin3=-20p
.param t4={t3+100n} tin4=20p
.param supply_from={vdd}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_sources.sp

vsrc1 src1 0 pwl(0 0
+ {t1-tin1/2} 0 {t1-tin1/2+tr} {vdd} {t1+high} {vdd} {t1+high+tr} 0
+ {t2-tin2/2} 0 {t2-tin2/2+tr} {vdd} {t2+high} {vdd} {t2+high+tr} 0
+ {t3-tin3/2} 0 {t3-tin3/2+tr} {vdd} {t3+high} {vdd} {t3+high+tr} 0
+ {t4-tin4/2} 0 {t4-tin4/2+tr} {vdd} {t4+high} {vdd} {t4+high+tr} 0)
vsrc2 src2 0 pwl(0 0
+ {t1+tin1/2} 0 {t1+tin1/2+tr} {vdd} {t1+high} {vdd} {t1+high+tr} 0
+ {t2+tin2/2} 0 {t2+tin2/2+tr} {vdd} {t2+high} {vdd} {t2+high+tr} 0
+ {t3+tin3/2} 0 {t3+tin3/2+tr} {vdd} {t3+high} {vdd} {t3+high+tr} 0
+ {t4+tin4/2} 0 {t4+tin4/2+tr} {vdd} {t4+high} {vdd} {t4+high+tr} 0)
vtie1_a src1_a src1 0
vtie2_a src2_a src2 0
vtie1_b src1_b src1 0
vtie2_b src2_b src2 0

* the first pair settles the decoupling, the next two make up the average
.control
set num_threads=1
save i(vsupply) v(vdd_pad)
* steps of up to 1 ns where nothing moves; the edges set their own steps
tran 50p 330n 0 1n
meas tran supply_current avg i(vsupply) from=120n to=320n
meas tran supply_voltage avg v(vdd_pad) from=120n to=320n
let uw = -supply_current*supply_voltage*1e6
echo uw = $&uw
.endc
.end
