* ftda_core: both generators and their trim banks, the common-centroid block that is drawn
.subckt ftda_core in1_a in2_a in1_b in2_b y_a y_b trim_n0 trim_n1 trim_n2
+ trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9 trim_n10 trim_n11 trim_n12
+ trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18 trim_n19 trim_n20 trim_n21
+ trim_n22 trim_n23 vdd vss
xfog_a in1_a in2_a y_a r_a s_a s_a k_a vdd vss fog
* fog b sees the input interval with the opposite sign
xfog_b in2_b in1_b y_b r_b s_b s_b k_b vdd vss fog
xbank_a r_a k_a trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8
+ trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd vss trim_bank
xbank_b r_b k_b trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8
+ trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17 trim_n18
+ trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd vss trim_bank
.ends
