* gouge_ftda: input buffers, core and calibration arbiter
.subckt gouge_ftda in1_a in2_a in1_b in2_b trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ trim_n6 trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15
+ trim_n16 trim_n17 trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 y_a y_b grant_a
+ grant_b vdd vss
xbuf1_a in1_a b1_a vdd vss inbuf
xbuf2_a in2_a b2_a vdd vss inbuf
xbuf1_b in1_b b1_b vdd vss inbuf
xbuf2_b in2_b b2_b vdd vss inbuf
xcore b1_a b2_a b1_b b2_b y_a y_b trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ trim_n5 trim_n6 trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14
+ trim_n15 trim_n16 trim_n17 trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd vss
+ ftda_core
xarb y_a y_b grant_a grant_b vdd vss arbiter
* estimated wire loads from the core to the arbiter
xwire_a y_a vss cparasitic c=5f
xwire_b y_b vss cparasitic c=5f
.ends
