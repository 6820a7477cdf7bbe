v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in1}
C {ipin.sym} -600 60 0 0 {name=p2 lab=in2}
C {opin.sym} -600 120 0 0 {name=p3 lab=y}
C {iopin.sym} -600 180 2 0 {name=p4 lab=r}
C {iopin.sym} -600 240 2 0 {name=p5 lab=s}
C {opin.sym} -600 300 0 0 {name=p6 lab=sd}
C {iopin.sym} -600 360 2 0 {name=p7 lab=k}
C {iopin.sym} -600 420 2 0 {name=p8 lab=vdd}
C {iopin.sym} -600 480 2 0 {name=p9 lab=vss}
T {n1 = nand(in1, r) parks sd with b-pmos, the delay buffer does not read it} -20 -40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 0 0 0 {name=MNI w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {in1 switch on the sd side} -20 45 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 0 0 0 {name=MNR w=0.3u l=1u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {r device, about 18 uA while parked: s only has to stay above the xor threshold} 300 45 0 0 0.12 0.12 {}
C {lv_pmos.sym} 640 0 0 0 {name=MPI w=0.3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 30 0 1 {name=l10 sig_type=std_logic lab=sd}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=in1}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {resets s while in1 is low} 620 45 0 0 0.12 0.12 {}
C {lv_pmos.sym} 960 0 0 0 {name=MPR w=0.3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=l14 sig_type=std_logic lab=sd}
C {lab_pin.sym} 940 0 0 0 {name=l15 sig_type=std_logic lab=r}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pulls s up once r has fallen} 940 45 0 0 0.12 0.12 {}
C {lv_pmos.sym} 1280 0 0 0 {name=MB w=1.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l18 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1260 0 0 0 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {b-pmos, parks s near 0.6 v, 0.48 v at ss_cold against a threshold of 0.38 v} 1260 45 0 0 0.12 0.12 {}
T {delay buffer: in1 to shi through two inverters and nand(dn, rh), about 67 ps at tt} -20 200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 240 0 0 {name=MD1Na w=1.5u l=0.25u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l23 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {four units at 0.25 um, so length mismatch averages, 1.5 um wide keeps t_d near 67 ps} -20 285 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 240 0 0 {name=MD1Nb w=1.5u l=0.25u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 240 0 0 {name=l27 sig_type=std_logic lab=in1}
C {lab_pin.sym} 340 240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 640 240 0 0 {name=MD1Nc w=1.5u l=0.25u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l31 sig_type=std_logic lab=in1}
C {lab_pin.sym} 660 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 960 240 0 0 {name=MD1Nd w=1.5u l=0.25u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l35 sig_type=std_logic lab=in1}
C {lab_pin.sym} 980 240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1280 240 0 0 {name=MD1P w=4u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 270 0 1 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 240 0 0 {name=l39 sig_type=std_logic lab=in1}
C {lab_pin.sym} 1300 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {reset edge only} 1260 285 0 0 0.12 0.12 {}
C {lv_pmos.sym} 1600 240 0 0 {name=MD2Pa w=4u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 270 0 1 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 240 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {four units} 1580 285 0 0 0.12 0.12 {}
C {lv_pmos.sym} 0 480 0 0 {name=MD2Pb w=4u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 480 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 320 480 0 0 {name=MD2Pc w=4u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 510 0 1 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 480 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 640 480 0 0 {name=MD2Pd w=4u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 510 0 1 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 480 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 960 480 0 0 {name=MD2N w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 510 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 480 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reset edge only} 940 525 0 0 0.12 0.12 {}
C {lv_nmos.sym} 1280 480 0 0 {name=MGNa w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l61 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1300 510 0 1 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1260 480 0 0 {name=l63 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {turns the wide branch off} 1260 525 0 0 0.12 0.12 {}
C {lv_nmos.sym} 1600 480 0 0 {name=MGNb w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l65 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1620 510 0 1 {name=l66 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 480 0 0 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 0 720 0 0 {name=MGNc w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l69 sig_type=std_logic lab=shi}
C {lab_pin.sym} 20 750 0 1 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 720 0 0 {name=l71 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 720 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 320 720 0 0 {name=MGNd w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l73 sig_type=std_logic lab=shi}
C {lab_pin.sym} 340 750 0 1 {name=l74 sig_type=std_logic lab=ng}
C {lab_pin.sym} 300 720 0 0 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 720 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 640 720 0 0 {name=MGRa w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l77 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 750 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l79 sig_type=std_logic lab=rh}
C {lab_pin.sym} 660 720 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 960 720 0 0 {name=MGRb w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l81 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 750 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 720 0 0 {name=l83 sig_type=std_logic lab=rh}
C {lab_pin.sym} 980 720 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1280 720 0 0 {name=MGRc w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l85 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 750 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 720 0 0 {name=l87 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1300 720 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1600 720 0 0 {name=MGRd w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l89 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 750 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 720 0 0 {name=l91 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1620 720 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 0 960 0 0 {name=MGP w=6u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l94 sig_type=std_logic lab=shi}
C {lab_pin.sym} -20 960 0 0 {name=l95 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 960 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {reset edge only} -20 1005 0 0 0.12 0.12 {}
C {lv_pmos.sym} 320 960 0 0 {name=MGQa w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 990 0 1 {name=l98 sig_type=std_logic lab=shi}
C {lab_pin.sym} 300 960 0 0 {name=l99 sig_type=std_logic lab=rh}
C {lab_pin.sym} 340 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {turns the wide branch on at the end point} 300 1005 0 0 0.12 0.12 {}
C {lv_pmos.sym} 640 960 0 0 {name=MGQb w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 990 0 1 {name=l102 sig_type=std_logic lab=shi}
C {lab_pin.sym} 620 960 0 0 {name=l103 sig_type=std_logic lab=rh}
C {lab_pin.sym} 660 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 960 960 0 0 {name=MGQc w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 990 0 1 {name=l106 sig_type=std_logic lab=shi}
C {lab_pin.sym} 940 960 0 0 {name=l107 sig_type=std_logic lab=rh}
C {lab_pin.sym} 980 960 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1280 960 0 0 {name=MGQd w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 990 0 1 {name=l110 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1260 960 0 0 {name=l111 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1300 960 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {end point: r read by a matched inverter near 0.64 v, its output restarts the wide branch} -20 1160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1200 0 0 {name=MENa w=1.5u l=0.7u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l113 sig_type=std_logic lab=rl}
C {lab_pin.sym} 20 1230 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l115 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sets the end point near 0.63 v, 4.2 um2 in four units; more area would add gate charge to r} -20 1245 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 1200 0 0 {name=MENb w=1.5u l=0.7u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l117 sig_type=std_logic lab=rl}
C {lab_pin.sym} 340 1230 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1200 0 0 {name=l119 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 640 1200 0 0 {name=MENc w=1.5u l=0.7u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l121 sig_type=std_logic lab=rl}
C {lab_pin.sym} 660 1230 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l123 sig_type=std_logic lab=r}
C {lab_pin.sym} 660 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 960 1200 0 0 {name=MENd w=1.5u l=0.7u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l125 sig_type=std_logic lab=rl}
C {lab_pin.sym} 980 1230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1200 0 0 {name=l127 sig_type=std_logic lab=r}
C {lab_pin.sym} 980 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1280 1200 0 0 {name=MEPa w=8u l=0.25u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1230 0 1 {name=l130 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1260 1200 0 0 {name=l131 sig_type=std_logic lab=r}
C {lab_pin.sym} 1300 1200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {short, so its gate load on r stays small} 1260 1245 0 0 0.12 0.12 {}
C {lv_pmos.sym} 1600 1200 0 0 {name=MEPb w=8u l=0.25u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l134 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1580 1200 0 0 {name=l135 sig_type=std_logic lab=r}
C {lab_pin.sym} 1620 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 0 1440 0 0 {name=MEPc w=8u l=0.25u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l138 sig_type=std_logic lab=rl}
C {lab_pin.sym} -20 1440 0 0 {name=l139 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 1440 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 320 1440 0 0 {name=MEPd w=8u l=0.25u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1470 0 1 {name=l142 sig_type=std_logic lab=rl}
C {lab_pin.sym} 300 1440 0 0 {name=l143 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 1440 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 640 1440 0 0 {name=MHR w=2u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1470 0 1 {name=l146 sig_type=std_logic lab=rh}
C {lab_pin.sym} 620 1440 0 0 {name=l147 sig_type=std_logic lab=rl}
C {lab_pin.sym} 660 1440 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {rh = nand(rl, in2), so y stays low while in2 is low} 620 1485 0 0 0.12 0.12 {}
C {lv_pmos.sym} 960 1440 0 0 {name=MHI w=3u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1470 0 1 {name=l150 sig_type=std_logic lab=rh}
C {lab_pin.sym} 940 1440 0 0 {name=l151 sig_type=std_logic lab=in2}
C {lab_pin.sym} 980 1440 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {holds rh high at power-up, when r lags vdd} 940 1485 0 0 0.12 0.12 {}
C {lv_nmos.sym} 1280 1440 0 0 {name=MHN w=4u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l153 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1300 1470 0 1 {name=l154 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1260 1440 0 0 {name=l155 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1300 1440 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1600 1440 0 0 {name=MHS w=4u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l157 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1620 1470 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 0 {name=l159 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1620 1440 0 1 {name=l160 sig_type=std_logic lab=vss}
T {n2: the wide branch sets i_f while shi is high, the narrow branch sets the slow current} -20 1640 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1680 0 0 {name=MW w=14u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l161 sig_type=std_logic lab=nx}
C {lab_pin.sym} 20 1710 0 1 {name=l162 sig_type=std_logic lab=nw}
C {lab_pin.sym} -20 1680 0 0 {name=l163 sig_type=std_logic lab=in2}
C {lab_pin.sym} 20 1680 0 1 {name=l164 sig_type=std_logic lab=vss}
T {in2 switch below the wide switch, so its edge reaches no node of r; wider, it holds nx up longer after b2 and shortens the fast phase} -20 1725 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 1680 0 0 {name=MWS w=44u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l165 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 1710 0 1 {name=l166 sig_type=std_logic lab=nx}
C {lab_pin.sym} 300 1680 0 0 {name=l167 sig_type=std_logic lab=shi}
C {lab_pin.sym} 340 1680 0 1 {name=l168 sig_type=std_logic lab=vss}
T {wide switch next to r: r leaves the branch as soon as shi falls} 300 1725 0 0 0.12 0.12 {}
C {lv_nmos.sym} 640 1680 0 0 {name=MWFa w=9.5u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l169 sig_type=std_logic lab=nw}
C {lab_pin.sym} 660 1710 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1680 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1680 0 1 {name=l172 sig_type=std_logic lab=vss}
T {i_f, about 2 mA, 57 um2 in four units, sized on the extracted core, which gains about 9 percent less than this schematic. the branch is a triode stack, and 2 nm more length on either switch moves i_f by under 0.1 percent} 620 1725 0 0 0.12 0.12 {}
C {lv_nmos.sym} 960 1680 0 0 {name=MWFb w=9.5u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l173 sig_type=std_logic lab=nw}
C {lab_pin.sym} 980 1710 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1680 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1680 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1280 1680 0 0 {name=MWFc w=9.5u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=l177 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1300 1710 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1680 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1680 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1600 1680 0 0 {name=MWFd w=9.5u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=l181 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1620 1710 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1680 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1680 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 0 1920 0 0 {name=MNS w=10u l=0.25u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l185 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 1950 0 1 {name=l186 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 1920 0 0 {name=l187 sig_type=std_logic lab=in2}
C {lab_pin.sym} 20 1920 0 1 {name=l188 sig_type=std_logic lab=vss}
T {narrow branch switch, its own node} -20 1965 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 1920 0 0 {name=MNNa w=1u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=l311 sig_type=std_logic lab=nn}
C {lab_pin.sym} 340 1950 0 1 {name=l312 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 300 1920 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1920 0 1 {name=l314 sig_type=std_logic lab=vss}
T {slow current, about 93 uA, two in series by two in parallel at the length of the wide device, so both follow the corners alike} 300 1965 0 0 0.12 0.12 {}
C {lv_nmos.sym} 960 1920 0 0 {name=MNNb w=1u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l315 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 980 1950 0 1 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1920 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1920 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1280 1920 0 0 {name=MNNc w=1u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l319 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1300 1950 0 1 {name=l320 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 1260 1920 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1920 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1600 1920 0 0 {name=MNNd w=1u l=1.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 1 {name=l323 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 1620 1950 0 1 {name=l324 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1920 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1920 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 640 1920 0 0 {name=MPW w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1950 0 1 {name=l194 sig_type=std_logic lab=r}
C {lab_pin.sym} 620 1920 0 0 {name=l195 sig_type=std_logic lab=in2}
C {lab_pin.sym} 660 1920 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {resets r while in2 is low} 620 1965 0 0 0.12 0.12 {}
T {keepers: a static reference sets kd, the c-pmos and the legs mirror it into r from k} -20 2120 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 2160 0 0 {name=MKRa w=4u l=15u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l295 sig_type=std_logic lab=kd}
C {lab_pin.sym} 20 2190 0 1 {name=l296 sig_type=std_logic lab=kr1}
C {lab_pin.sym} -20 2160 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l298 sig_type=std_logic lab=vss}
T {reference, about 10 uA, four 4 um wide units in series so the width term stays near 0.05 percent} -20 2205 0 0 0.12 0.12 {}
C {lv_nmos.sym} 1280 2160 0 0 {name=MKRb w=4u l=15u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l299 sig_type=std_logic lab=kr1}
C {lab_pin.sym} 1300 2190 0 1 {name=l300 sig_type=std_logic lab=kr2}
C {lab_pin.sym} 1260 2160 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2160 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1600 2160 0 0 {name=MKRc w=4u l=15u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l303 sig_type=std_logic lab=kr2}
C {lab_pin.sym} 1620 2190 0 1 {name=l304 sig_type=std_logic lab=kr3}
C {lab_pin.sym} 1580 2160 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2160 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1920 2160 0 0 {name=MKRd w=4u l=15u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2130 0 1 {name=l307 sig_type=std_logic lab=kr3}
C {lab_pin.sym} 1940 2190 0 1 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2160 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 2160 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 320 2160 0 0 {name=MK w=9.4u l=2u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2130 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2190 0 1 {name=l202 sig_type=std_logic lab=kd}
C {lab_pin.sym} 300 2160 0 0 {name=l203 sig_type=std_logic lab=kd}
C {lab_pin.sym} 340 2160 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {diode on kd} 300 2205 0 0 0.12 0.12 {}
C {lv_pmos.sym} 640 2160 0 0 {name=MKD w=12u l=12u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2190 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2160 0 0 {name=l207 sig_type=std_logic lab=k}
C {lab_pin.sym} 660 2160 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {holds k while r couples into the keepers} 620 2205 0 0 0.12 0.12 {}
C {lv_pmos.sym} 960 2160 0 0 {name=MC w=9.6u l=2u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2190 0 1 {name=l210 sig_type=std_logic lab=r}
C {lab_pin.sym} 940 2160 0 0 {name=l211 sig_type=std_logic lab=k}
C {lab_pin.sym} 980 2160 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {c-pmos, about 11 uA} 940 2205 0 0 0.12 0.12 {}
C {lv_nmos.sym} 2240 2160 0 0 {name=MKS w=1u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2130 0 1 {name=l327 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2260 2190 0 1 {name=l328 sig_type=std_logic lab=k}
C {lab_pin.sym} 2220 2160 0 0 {name=l329 sig_type=std_logic lab=q}
C {lab_pin.sym} 2260 2160 0 1 {name=l330 sig_type=std_logic lab=vss}
T {joins k to its diode only while q is high: it opens as in2 rises, before r has moved, and closes once r is back at vdd, so the charge that r takes from k through the keepers has come back} 2220 2205 0 0 0.12 0.12 {}
T {xor of s, read below its parked level, and rh, then the output pair} -20 2360 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 2400 0 0 {name=MX1 w=1u l=0.5u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l213 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 20 2430 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l215 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 2400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {low threshold} -20 2445 0 0 0.12 0.12 {}
C {lv_pmos.sym} 320 2400 0 0 {name=MX2 w=0.15u l=1u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2430 0 1 {name=l218 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 300 2400 0 0 {name=l219 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 2400 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 640 2400 0 0 {name=MX3 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l221 sig_type=std_logic lab=sh}
C {lab_pin.sym} 660 2430 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l223 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 660 2400 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 960 2400 0 0 {name=MX4 w=0.6u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2430 0 1 {name=l226 sig_type=std_logic lab=sh}
C {lab_pin.sym} 940 2400 0 0 {name=l227 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 980 2400 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1280 2400 0 0 {name=MX5 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l229 sig_type=std_logic lab=rh_n}
C {lab_pin.sym} 1300 2430 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2400 0 0 {name=l231 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1300 2400 0 1 {name=l232 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1600 2400 0 0 {name=MX6 w=0.6u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2430 0 1 {name=l234 sig_type=std_logic lab=rh_n}
C {lab_pin.sym} 1580 2400 0 0 {name=l235 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1620 2400 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 0 2640 0 0 {name=MX7 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l237 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 20 2670 0 1 {name=l238 sig_type=std_logic lab=xx1}
C {lab_pin.sym} -20 2640 0 0 {name=l239 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 2640 0 1 {name=l240 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 320 2640 0 0 {name=MX8 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2610 0 1 {name=l241 sig_type=std_logic lab=xx1}
C {lab_pin.sym} 340 2670 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 2640 0 0 {name=l243 sig_type=std_logic lab=rh}
C {lab_pin.sym} 340 2640 0 1 {name=l244 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 640 2640 0 0 {name=MX9 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2610 0 1 {name=l245 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 660 2670 0 1 {name=l246 sig_type=std_logic lab=xx2}
C {lab_pin.sym} 620 2640 0 0 {name=l247 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 660 2640 0 1 {name=l248 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 960 2640 0 0 {name=MX10 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=l249 sig_type=std_logic lab=xx2}
C {lab_pin.sym} 980 2670 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2640 0 0 {name=l251 sig_type=std_logic lab=rh_n}
C {lab_pin.sym} 980 2640 0 1 {name=l252 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1280 2640 0 0 {name=MX11 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2670 0 1 {name=l254 sig_type=std_logic lab=xx3}
C {lab_pin.sym} 1260 2640 0 0 {name=l255 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 1300 2640 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1600 2640 0 0 {name=MX12 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 1 {name=l257 sig_type=std_logic lab=xx3}
C {lab_pin.sym} 1620 2670 0 1 {name=l258 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1580 2640 0 0 {name=l259 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1620 2640 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 0 2880 0 0 {name=MX13 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2910 0 1 {name=l262 sig_type=std_logic lab=xx4}
C {lab_pin.sym} -20 2880 0 0 {name=l263 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 2880 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 320 2880 0 0 {name=MX14 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=l265 sig_type=std_logic lab=xx4}
C {lab_pin.sym} 340 2910 0 1 {name=l266 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 300 2880 0 0 {name=l267 sig_type=std_logic lab=rh_n}
C {lab_pin.sym} 340 2880 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 640 2880 0 0 {name=MO1 w=0.5u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2850 0 1 {name=l269 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 660 2910 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2880 0 0 {name=l271 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 660 2880 0 1 {name=l272 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 960 2880 0 0 {name=MO2 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2850 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2910 0 1 {name=l274 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 940 2880 0 0 {name=l275 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 980 2880 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1280 2880 0 0 {name=MO3 w=1.5u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2850 0 1 {name=l277 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 2910 0 1 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2880 0 0 {name=l279 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1300 2880 0 1 {name=l280 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1600 2880 0 0 {name=MO4 w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2910 0 1 {name=l282 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 2880 0 0 {name=l283 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1620 2880 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {k switch timing: q falls with in2 and rises slowly, so mks closes about 10 ns after in2 falls} -20 3000 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 3040 0 0 {name=MQN w=1u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l335 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 3070 0 1 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3040 0 0 {name=l337 sig_type=std_logic lab=in2}
C {lab_pin.sym} 20 3040 0 1 {name=l338 sig_type=std_logic lab=vss}
T {pulls q down as soon as in2 rises} -20 3085 0 0 0.12 0.12 {}
C {lv_pmos.sym} 320 3040 0 0 {name=MQP w=0.15u l=2.8u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3010 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 3070 0 1 {name=l340 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 3040 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3040 0 1 {name=l342 sig_type=std_logic lab=vdd}
T {weak pull-up, about a microampere into the wire on q, sets the delay} 300 3085 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 0 3360 0 0 {name=C1 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3330 0 1 {name=l285 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 3390 0 1 {name=l286 sig_type=std_logic lab=vss}
T {widens the window for ff_hot, where the wide current has the least time to settle} -20 3405 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 320 3360 0 0 {name=C2 model=cparasitic C=94f spiceprefix=X}
C {lab_pin.sym} 320 3330 0 1 {name=l287 sig_type=std_logic lab=r}
C {lab_pin.sym} 320 3390 0 1 {name=l288 sig_type=std_logic lab=vss}
T {wire to the legs, from the drawing} 300 3405 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 640 3360 0 0 {name=C3 model=cparasitic C=19f spiceprefix=X}
C {lab_pin.sym} 640 3330 0 1 {name=l289 sig_type=std_logic lab=s}
C {lab_pin.sym} 640 3390 0 1 {name=l290 sig_type=std_logic lab=vss}
T {wire, from the drawing} 620 3405 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 960 3360 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 3330 0 1 {name=l291 sig_type=std_logic lab=y}
C {lab_pin.sym} 960 3390 0 1 {name=l292 sig_type=std_logic lab=vss}
T {wire, from the drawing} 940 3405 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3360 0 0 {name=C5 model=cparasitic C=114f spiceprefix=X}
C {lab_pin.sym} 1280 3330 0 1 {name=l293 sig_type=std_logic lab=k}
C {lab_pin.sym} 1280 3390 0 1 {name=l294 sig_type=std_logic lab=vss}
T {wire to the legs, from the drawing} 1260 3405 0 0 0.12 0.12 {}
T {wire loads: each net's wire capacitance in the drawn core (its extraction, couplings summed to ground, rounded to 1 fF), so that the schematic times like the drawing; LVS leaves them out} -20 3470 0 0 0.2 0.2 {}
T {inputs, delay buffer, fast phase and the wide branch's nodes} -20 3505 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 3560 0 0 {name=C6 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 3530 0 1 {name=l343 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 3590 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3560 0 0 {name=C7 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 320 3530 0 1 {name=l345 sig_type=std_logic lab=in2}
C {lab_pin.sym} 320 3590 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3560 0 0 {name=C8 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 640 3530 0 1 {name=l347 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 3590 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3560 0 0 {name=C9 model=cparasitic C=19f spiceprefix=X}
C {lab_pin.sym} 960 3530 0 1 {name=l349 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 3590 0 1 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3560 0 0 {name=C10 model=cparasitic C=23f spiceprefix=X}
C {lab_pin.sym} 1280 3530 0 1 {name=l351 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1280 3590 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3560 0 0 {name=C11 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1600 3530 0 1 {name=l353 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1600 3590 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3560 0 0 {name=C12 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 1920 3530 0 1 {name=l355 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1920 3590 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 3560 0 0 {name=C13 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 2240 3530 0 1 {name=l357 sig_type=std_logic lab=nw}
C {lab_pin.sym} 2240 3590 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 3560 0 0 {name=C14 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 2560 3530 0 1 {name=l359 sig_type=std_logic lab=nh}
C {lab_pin.sym} 2560 3590 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 3560 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2880 3530 0 1 {name=l361 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2880 3590 0 1 {name=l362 sig_type=std_logic lab=vss}
T {end point, the narrow branch's stack, the xor and the output pair} -20 3705 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 3760 0 0 {name=C16 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 0 3730 0 1 {name=l363 sig_type=std_logic lab=rh}
C {lab_pin.sym} 0 3790 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3760 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 3730 0 1 {name=l365 sig_type=std_logic lab=rl}
C {lab_pin.sym} 320 3790 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3760 0 0 {name=C18 model=cparasitic C=31f spiceprefix=X}
C {lab_pin.sym} 640 3730 0 1 {name=l367 sig_type=std_logic lab=rh_n}
C {lab_pin.sym} 640 3790 0 1 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3760 0 0 {name=C19 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 960 3730 0 1 {name=l369 sig_type=std_logic lab=nn}
C {lab_pin.sym} 960 3790 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3760 0 0 {name=C20 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 1280 3730 0 1 {name=l371 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1280 3790 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3760 0 0 {name=C21 model=cparasitic C=53f spiceprefix=X}
C {lab_pin.sym} 1600 3730 0 1 {name=l373 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 1600 3790 0 1 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3760 0 0 {name=C22 model=cparasitic C=31f spiceprefix=X}
C {lab_pin.sym} 1920 3730 0 1 {name=l375 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1920 3790 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 3760 0 0 {name=C23 model=cparasitic C=28f spiceprefix=X}
C {lab_pin.sym} 2240 3730 0 1 {name=l377 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2240 3790 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 3760 0 0 {name=C24 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2560 3730 0 1 {name=l379 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2560 3790 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 3760 0 0 {name=C25 model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 2880 3730 0 1 {name=l381 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2880 3790 0 1 {name=l382 sig_type=std_logic lab=vss}
T {the keepers' reference, the k switch and the xor's stacks} -20 3905 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 3960 0 0 {name=C26 model=cparasitic C=89f spiceprefix=X}
C {lab_pin.sym} 0 3930 0 1 {name=l383 sig_type=std_logic lab=kd}
C {lab_pin.sym} 0 3990 0 1 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3960 0 0 {name=C27 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 320 3930 0 1 {name=l385 sig_type=std_logic lab=kr1}
C {lab_pin.sym} 320 3990 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3960 0 0 {name=C28 model=cparasitic C=51f spiceprefix=X}
C {lab_pin.sym} 640 3930 0 1 {name=l387 sig_type=std_logic lab=kr2}
C {lab_pin.sym} 640 3990 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3960 0 0 {name=C29 model=cparasitic C=47f spiceprefix=X}
C {lab_pin.sym} 960 3930 0 1 {name=l389 sig_type=std_logic lab=kr3}
C {lab_pin.sym} 960 3990 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3960 0 0 {name=C30 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 1 {name=l391 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 3990 0 1 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3960 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3930 0 1 {name=l393 sig_type=std_logic lab=xx1}
C {lab_pin.sym} 1600 3990 0 1 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3960 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 3930 0 1 {name=l395 sig_type=std_logic lab=xx2}
C {lab_pin.sym} 1920 3990 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 3960 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2240 3930 0 1 {name=l397 sig_type=std_logic lab=xx3}
C {lab_pin.sym} 2240 3990 0 1 {name=l398 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 3960 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2560 3930 0 1 {name=l399 sig_type=std_logic lab=xx4}
C {lab_pin.sym} 2560 3990 0 1 {name=l400 sig_type=std_logic lab=vss}
T {the wide branch carries i_f from in2 until the delay buffer turns it off,} 2000 0 0 0 0.2 0.2 {}
T {then the narrow branch less the keepers discharges r at i_f/32 until the end point} 2000 30 0 0 0.2 0.2 {}
