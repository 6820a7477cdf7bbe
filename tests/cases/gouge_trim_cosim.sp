gouge_trim in d_cosim, code steps and lock through the bridges

.param vdd=1.2

* cal_clk rises 25 ns into each 100 ns cycle, rst_n is low at the operating point
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 50n 100n)
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd})
vcal cal_en 0 pwl(0 {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0
+ 1200n 0 1200.1n {vdd})
vgrant_a grant_a 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1300n 0 1300.1n {vdd} 1400n {vdd} 1400.1n 0 1500n 0 1500.1n {vdd} 1600n {vdd} 1600.1n 0)
vgrant_b grant_b 0 pwl(0 0 500n 0 500.1n {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd}
+ 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd} 1500n {vdd} 1500.1n 0 1600n 0 1600.1n {vdd})

* load of code 25 while cal_en is low, clipped to 24
vload load 0 pwl(0 0 1100n 0 1100.1n {vdd} 1200n {vdd} 1200.1n 0)
vload_code4 load_code4 0 pwl(0 0 1100n 0 1100.1n {vdd})
vload_code3 load_code3 0 pwl(0 0 1100n 0 1100.1n {vdd})
vload_code2 load_code2 0 0
vload_code1 load_code1 0 0
vload_code0 load_code0 0 pwl(0 0 1100n 0 1100.1n {vdd})

* logic under test
ain [load_code4 load_code3 load_code2 load_code1 load_code0 load cal_en grant_b grant_a rst_n clk]
+ [load_code4_d load_code3_d load_code2_d load_code1_d load_code0_d load_d cal_en_d grant_b_d
+  grant_a_d rst_n_d clk_d] to_digital
atrim [load_code4_d load_code3_d load_code2_d load_code1_d load_code0_d load_d cal_en_d grant_b_d
+  grant_a_d rst_n_d clk_d]
+ [locked_d code4_d code3_d code2_d code1_d code0_d
+  trim_n23_d trim_n22_d trim_n21_d trim_n20_d trim_n19_d trim_n18_d trim_n17_d trim_n16_d
+  trim_n15_d trim_n14_d trim_n13_d trim_n12_d trim_n11_d trim_n10_d trim_n9_d trim_n8_d
+  trim_n7_d trim_n6_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d] gouge_trim
aout [locked_d code4_d code3_d code2_d code1_d code0_d
+  trim_n23_d trim_n22_d trim_n21_d trim_n20_d trim_n19_d trim_n18_d trim_n17_d trim_n16_d
+  trim_n15_d trim_n14_d trim_n13_d trim_n12_d trim_n11_d trim_n10_d trim_n9_d trim_n8_d
+  trim_n7_d trim_n6_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d]
+ [locked code4 code3 code2 code1 code0
+  trim_n23 trim_n22 trim_n21 trim_n20 trim_n19 trim_n18 trim_n17 trim_n16
+  trim_n15 trim_n14 trim_n13 trim_n12 trim_n11 trim_n10 trim_n9 trim_n8
+  trim_n7 trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* ngspice lowers the case of sim_args, so the runner replaces $ROOT and links the file into the run folder
.model gouge_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gouge_trim_cosim.vvp"] delay=10p
* a bit that turns unknown reads 0.5 V, so it shows as a fractional code
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* readout as numbers
bcode code 0 v=v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
blegs legs 0 v=24 - (v(trim_n0) + v(trim_n1) + v(trim_n2) + v(trim_n3) + v(trim_n4) + v(trim_n5)
+ + v(trim_n6) + v(trim_n7) + v(trim_n8) + v(trim_n9) + v(trim_n10) + v(trim_n11)
+ + v(trim_n12) + v(trim_n13) + v(trim_n14) + v(trim_n15) + v(trim_n16) + v(trim_n17)
+ + v(trim_n18) + v(trim_n19) + v(trim_n20) + v(trim_n21) + v(trim_n22) + v(trim_n23))

.control
set num_threads=1
save code legs locked
tran 100p 1700n
* reset, five up, three down, both grants, cal_en low, reset mid-cycle, load, then dither at 23 and 24
meas tran code_reset find v(code) at=20n
meas tran legs_reset find v(legs) at=20n
meas tran code_up find v(code) at=490n
meas tran legs_up find v(legs) at=490n
meas tran code_down find v(code) at=790n
meas tran legs_down find v(legs) at=790n
meas tran code_both find v(code) at=890n
meas tran legs_both find v(legs) at=890n
meas tran code_idle find v(code) at=990n
meas tran legs_idle find v(legs) at=990n
meas tran code_async find v(code) at=1090n
meas tran legs_async find v(legs) at=1090n
meas tran code_load find v(code) at=1190n
meas tran legs_load find v(legs) at=1190n
meas tran code_dither find v(code) at=1690n
meas tran legs_dither find v(legs) at=1690n
meas tran locked_three find v(locked) at=1590n
meas tran locked_four find v(locked) at=1690n
.endc

.end
