* fixture shared by the benches: supply, inputs, dut and its loads
.include sg13g2_stdcell.spice
.include $ROOT/spice/gouge_ftda.spice

* supply through its bond wire and decoupling; supply_from is 0 for a power-up ramp and vdd
* for a run that starts from the settled operating point, because k takes about 150 ns to settle
vsupply vdd_pad 0 pwl(0 {supply_from} 20n {vdd})
rsupply vdd_pad vdd 2
cdecouple vdd 0 50p
vhalf half 0 {vdd/2}

* inputs through the pad resistance
rin1_a src1_a in1_a 2k
rin2_a src2_a in2_a 2k
rin1_b src1_b in1_b 2k
rin2_b src2_b in2_b 2k

xdut in1_a in2_a in1_b in2_b trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6
+ trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16
+ trim_n17 trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 y_a y_b grant_a grant_b
+ vdd 0 gouge_ftda
.include $ROOT/benches/idle_nodeset.sp

* each output drives a kit inverter and a wire
xload_a load_a y_a vdd 0 sg13g2_inv_1
xload_b load_b y_b vdd 0 sg13g2_inv_1
cwire_a y_a 0 20f
cwire_b y_b 0 20f
cgrant_a grant_a 0 5f
cgrant_b grant_b 0 5f
