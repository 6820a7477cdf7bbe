* trim_bank: 24 equal legs on one r node, all mirrors of k, each its own instance so that each draws its own mismatch
.subckt trim_bank r k trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7
+ trim_n8 trim_n9 trim_n10 trim_n11 trim_n12 trim_n13 trim_n14 trim_n15 trim_n16 trim_n17
+ trim_n18 trim_n19 trim_n20 trim_n21 trim_n22 trim_n23 vdd vss
xleg0 r k trim_n0 vdd trim_leg
xleg1 r k trim_n1 vdd trim_leg
xleg2 r k trim_n2 vdd trim_leg
xleg3 r k trim_n3 vdd trim_leg
xleg4 r k trim_n4 vdd trim_leg
xleg5 r k trim_n5 vdd trim_leg
xleg6 r k trim_n6 vdd trim_leg
xleg7 r k trim_n7 vdd trim_leg
xleg8 r k trim_n8 vdd trim_leg
xleg9 r k trim_n9 vdd trim_leg
xleg10 r k trim_n10 vdd trim_leg
xleg11 r k trim_n11 vdd trim_leg
xleg12 r k trim_n12 vdd trim_leg
xleg13 r k trim_n13 vdd trim_leg
xleg14 r k trim_n14 vdd trim_leg
xleg15 r k trim_n15 vdd trim_leg
xleg16 r k trim_n16 vdd trim_leg
xleg17 r k trim_n17 vdd trim_leg
xleg18 r k trim_n18 vdd trim_leg
xleg19 r k trim_n19 vdd trim_leg
xleg20 r k trim_n20 vdd trim_leg
xleg21 r k trim_n21 vdd trim_leg
xleg22 r k trim_n22 vdd trim_leg
xleg23 r k trim_n23 vdd trim_leg
* estimated wire loads of the trim lines across the bank
xwire0 trim_n0 vss cparasitic c=2f
xwire1 trim_n1 vss cparasitic c=2f
xwire2 trim_n2 vss cparasitic c=2f
xwire3 trim_n3 vss cparasitic c=2f
xwire4 trim_n4 vss cparasitic c=2f
xwire5 trim_n5 vss cparasitic c=2f
xwire6 trim_n6 vss cparasitic c=2f
xwire7 trim_n7 vss cparasitic c=2f
xwire8 trim_n8 vss cparasitic c=2f
xwire9 trim_n9 vss cparasitic c=2f
xwire10 trim_n10 vss cparasitic c=2f
xwire11 trim_n11 vss cparasitic c=2f
xwire12 trim_n12 vss cparasitic c=2f
xwire13 trim_n13 vss cparasitic c=2f
xwire14 trim_n14 vss cparasitic c=2f
xwire15 trim_n15 vss cparasitic c=2f
xwire16 trim_n16 vss cparasitic c=2f
xwire17 trim_n17 vss cparasitic c=2f
xwire18 trim_n18 vss cparasitic c=2f
xwire19 trim_n19 vss cparasitic c=2f
xwire20 trim_n20 vss cparasitic c=2f
xwire21 trim_n21 vss cparasitic c=2f
xwire22 trim_n22 vss cparasitic c=2f
xwire23 trim_n23 vss cparasitic c=2f
.ends
