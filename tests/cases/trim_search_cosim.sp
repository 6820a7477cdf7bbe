trim_search in d_cosim, code steps through the bridges

.param vdd=1.2

* cal_clk rises 25 ns into each 100 ns cycle, rst_n is low at the operating point
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 50n 100n)
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd})
vcal cal_en 0 pwl(0 {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd})
vgrant_a grant_a 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0)
vgrant_b grant_b 0 pwl(0 0 500n 0 500.1n {vdd} 900n {vdd} 900.1n 0)

* logic under test
ain [cal_en grant_b grant_a rst_n clk] [cal_en_d grant_b_d grant_a_d rst_n_d clk_d] to_digital
asearch [cal_en_d grant_b_d grant_a_d rst_n_d clk_d]
+ [code4_d code3_d code2_d code1_d code0_d
+  trim_n23_d trim_n22_d trim_n21_d trim_n20_d trim_n19_d trim_n18_d trim_n17_d trim_n16_d
+  trim_n15_d trim_n14_d trim_n13_d trim_n12_d trim_n11_d trim_n10_d trim_n9_d trim_n8_d
+  trim_n7_d trim_n6_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d] trim_search
aout [code4_d code3_d code2_d code1_d code0_d
+  trim_n23_d trim_n22_d trim_n21_d trim_n20_d trim_n19_d trim_n18_d trim_n17_d trim_n16_d
+  trim_n15_d trim_n14_d trim_n13_d trim_n12_d trim_n11_d trim_n10_d trim_n9_d trim_n8_d
+  trim_n7_d trim_n6_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d]
+ [code4 code3 code2 code1 code0
+  trim_n23 trim_n22 trim_n21 trim_n20 trim_n19 trim_n18 trim_n17 trim_n16
+  trim_n15 trim_n14 trim_n13 trim_n12 trim_n11 trim_n10 trim_n9 trim_n8
+  trim_n7 trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* ngspice lowers the case of sim_args, so the runner replaces $ROOT and links the file into the run folder
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search_cosim.vvp"] delay=10p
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
save code legs
tran 100p 1100n
* reset, five up, three down, both grants, cal_en low, reset mid-cycle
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
.endc

.end
