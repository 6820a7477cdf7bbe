v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in1}
C {ipin.sym} -600 60 0 0 {name=p2 lab=in2}
C {opin.sym} -400 120 0 0 {name=p3 lab=y}
C {iopin.sym} -400 180 2 0 {name=p4 lab=r}
C {iopin.sym} -400 240 2 0 {name=p5 lab=s}
C {opin.sym} -400 300 0 0 {name=p6 lab=sd}
C {iopin.sym} -400 360 2 0 {name=p7 lab=vdd}
C {iopin.sym} -400 420 2 0 {name=p8 lab=vss}
T {n1 = nand(in1, r) drives sd, which the level above joins to s} 580 -10 0 0 0.2 0.2 {}
T {the in1 device sets the parked current, the wide r device keeps it flat until the flip} 580 15 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 0 0 0 {name=M1 w=1.5u l=1u m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=n1x}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=n1x}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 200 uA at vdd, l of 1u for matching} -20 75 0 0 0.15 0.15 {}
C {lv_nmos.sym} 280 0 0 0 {name=M2 w=12u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -30 300 -60 {lab=sd}
C {lab_pin.sym} 300 -60 0 1 {name=l5 sig_type=std_logic lab=sd}
N 300 30 300 60 {lab=n1x}
C {lab_pin.sym} 300 60 0 1 {name=l6 sig_type=std_logic lab=n1x}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=r}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide, so n1 holds its current until r nears the flip} 260 75 0 0 0.15 0.15 {}
C {lv_pmos.sym} 0 220 0 0 {name=M3 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 190 20 160 {lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 20 250 20 280 {lab=sd}
C {lab_pin.sym} 20 280 0 1 {name=l10 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 220 0 0 {name=l11 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {resets s while in1 is low} -20 295 0 0 0.15 0.15 {}
C {lv_pmos.sym} 280 220 0 0 {name=M4 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 190 300 160 {lab=vdd}
C {lab_pin.sym} 300 160 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 300 250 300 280 {lab=sd}
C {lab_pin.sym} 300 280 0 1 {name=l14 sig_type=std_logic lab=sd}
C {lab_pin.sym} 260 220 0 0 {name=l15 sig_type=std_logic lab=r}
C {lab_pin.sym} 300 220 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pulls s up once r has flipped} 260 295 0 0 0.15 0.15 {}
T {n2 = nand(in2, s) drives r: a wide branch while s is high sets i_f,} 580 550 0 0 0.2 0.2 {}
T {a narrow branch of the same l sets the slow current, so g is their width ratio} 580 575 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 560 0 0 {name=M5 w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 530 20 500 {lab=n2x}
C {lab_pin.sym} 20 500 0 1 {name=l17 sig_type=std_logic lab=n2x}
N 20 590 20 620 {lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l19 sig_type=std_logic lab=in2}
C {lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {strong, so the branches set both currents} -20 635 0 0 0.15 0.15 {}
C {lv_nmos.sym} 280 560 0 0 {name=M6 w=1.6u l=1u m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 530 300 500 {lab=r}
C {lab_pin.sym} 300 500 0 1 {name=l21 sig_type=std_logic lab=r}
N 300 590 300 620 {lab=n2x}
C {lab_pin.sym} 300 620 0 1 {name=l22 sig_type=std_logic lab=n2x}
C {lab_pin.sym} 260 560 0 0 {name=l23 sig_type=std_logic lab=shi}
C {lab_pin.sym} 300 560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {i_f, about 220 uA} 260 635 0 0 0.15 0.15 {}
C {lv_nmos.sym} 0 780 0 0 {name=M7 w=0.33u l=4.5u m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 750 20 720 {lab=r}
C {lab_pin.sym} 20 720 0 1 {name=l25 sig_type=std_logic lab=r}
N 20 810 20 840 {lab=n2x}
C {lab_pin.sym} 20 840 0 1 {name=l26 sig_type=std_logic lab=n2x}
C {lab_pin.sym} -20 780 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {slow current, 1/20 of the wide branch} -20 855 0 0 0.15 0.15 {}
C {lv_pmos.sym} 280 780 0 0 {name=M8 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 750 300 720 {lab=vdd}
C {lab_pin.sym} 300 720 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 300 810 300 840 {lab=r}
C {lab_pin.sym} 300 840 0 1 {name=l30 sig_type=std_logic lab=r}
C {lab_pin.sym} 260 780 0 0 {name=l31 sig_type=std_logic lab=in2}
C {lab_pin.sym} 300 780 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {resets r while in2 is low} 260 855 0 0 0.15 0.15 {}
T {s high detector: a quarter mirror of b-pmos against a weak sink,} 580 1110 0 0 0.2 0.2 {}
T {so it turns the wide branch off once the keepers carry the n1 current} 580 1135 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 1120 0 0 {name=M9 w=5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1090 20 1060 {lab=vdd}
C {lab_pin.sym} 20 1060 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 20 1150 20 1180 {lab=shin}
C {lab_pin.sym} 20 1180 0 1 {name=l34 sig_type=std_logic lab=shin}
C {lab_pin.sym} -20 1120 0 0 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1120 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {a quarter of b-pmos} -20 1195 0 0 0.15 0.15 {}
C {lv_nmos.sym} 280 1120 0 0 {name=M10 w=0.15u l=6u m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1090 300 1060 {lab=shin}
C {lab_pin.sym} 300 1060 0 1 {name=l37 sig_type=std_logic lab=shin}
N 300 1150 300 1180 {lab=vss}
C {lab_pin.sym} 300 1180 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1120 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1120 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak sink, a few uA} 260 1195 0 0 0.15 0.15 {}
C {lv_pmos.sym} 0 1340 0 0 {name=M11 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1310 20 1280 {lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 20 1370 20 1400 {lab=shi}
C {lab_pin.sym} 20 1400 0 1 {name=l42 sig_type=std_logic lab=shi}
C {lab_pin.sym} -20 1340 0 0 {name=l43 sig_type=std_logic lab=shin}
C {lab_pin.sym} 20 1340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {low threshold, so shi falls early} -20 1415 0 0 0.15 0.15 {}
C {lv_nmos.sym} 280 1340 0 0 {name=M12 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1310 300 1280 {lab=shi}
C {lab_pin.sym} 300 1280 0 1 {name=l45 sig_type=std_logic lab=shi}
N 300 1370 300 1400 {lab=vss}
C {lab_pin.sym} 300 1400 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1340 0 0 {name=l47 sig_type=std_logic lab=shin}
C {lab_pin.sym} 300 1340 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drives the wide branch gate} 260 1415 0 0 0.15 0.15 {}
T {keepers: b-pmos carries the n1 current and sets s, the c-pmos mirrors one leg} 580 1670 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 1680 0 0 {name=M13 w=20u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1650 20 1620 {lab=vdd}
C {lab_pin.sym} 20 1620 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 20 1710 20 1740 {lab=sd}
C {lab_pin.sym} 20 1740 0 1 {name=l50 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 1680 0 0 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1680 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {parks s near 0.6 v at the n1 current} -20 1755 0 0 0.15 0.15 {}
C {lv_pmos.sym} 280 1680 0 0 {name=M14 w=0.15u l=3.4u m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 1650 300 1620 {lab=vdd}
C {lab_pin.sym} 300 1620 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 300 1710 300 1740 {lab=r}
C {lab_pin.sym} 300 1740 0 1 {name=l54 sig_type=std_logic lab=r}
C {lab_pin.sym} 260 1680 0 0 {name=l55 sig_type=std_logic lab=s}
C {lab_pin.sym} 300 1680 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {equal to one trim leg} 260 1755 0 0 0.15 0.15 {}
T {mim caps on s and r; c_r sets where the slow phase starts} 580 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2020 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 0 1990 0 1960 {lab=s}
C {lab_pin.sym} 0 1960 0 1 {name=l57 sig_type=std_logic lab=s}
N 0 2050 0 2080 {lab=vss}
C {lab_pin.sym} 0 2080 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 2020 0 0 {name=C2 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
N 280 1990 280 1960 {lab=r}
C {lab_pin.sym} 280 1960 0 1 {name=l59 sig_type=std_logic lab=r}
N 280 2050 280 2080 {lab=vss}
C {lab_pin.sym} 280 2080 0 1 {name=l60 sig_type=std_logic lab=vss}
T {s read through a low threshold that the parked level never crosses} 2580 -10 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2000 0 0 0 {name=M15 w=1u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -30 2020 -60 {lab=sh_n}
C {lab_pin.sym} 2020 -60 0 1 {name=l61 sig_type=std_logic lab=sh_n}
N 2020 30 2020 60 {lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l63 sig_type=std_logic lab=s}
C {lab_pin.sym} 2020 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2280 0 0 0 {name=M16 w=0.15u l=0.5u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 -30 2300 -60 {lab=vdd}
C {lab_pin.sym} 2300 -60 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 2300 30 2300 60 {lab=sh_n}
C {lab_pin.sym} 2300 60 0 1 {name=l66 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2260 0 0 0 {name=l67 sig_type=std_logic lab=s}
C {lab_pin.sym} 2300 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 220 0 0 {name=M17 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 190 2020 160 {lab=sh}
C {lab_pin.sym} 2020 160 0 1 {name=l69 sig_type=std_logic lab=sh}
N 2020 250 2020 280 {lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 220 0 0 {name=l71 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2020 220 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2280 220 0 0 {name=M18 w=0.6u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 190 2300 160 {lab=vdd}
C {lab_pin.sym} 2300 160 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 2300 250 2300 280 {lab=sh}
C {lab_pin.sym} 2300 280 0 1 {name=l74 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2260 220 0 0 {name=l75 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2300 220 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {xor of sh and r} 3140 550 0 0 0.2 0.2 {}
T {sh is high outside reset, so y follows r inverted} 3140 575 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2000 560 0 0 {name=M19 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 530 2020 500 {lab=r_n}
C {lab_pin.sym} 2020 500 0 1 {name=l77 sig_type=std_logic lab=r_n}
N 2020 590 2020 620 {lab=vss}
C {lab_pin.sym} 2020 620 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 560 0 0 {name=l79 sig_type=std_logic lab=r}
C {lab_pin.sym} 2020 560 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2280 560 0 0 {name=M20 w=0.6u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 530 2300 500 {lab=vdd}
C {lab_pin.sym} 2300 500 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 2300 590 2300 620 {lab=r_n}
C {lab_pin.sym} 2300 620 0 1 {name=l82 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2260 560 0 0 {name=l83 sig_type=std_logic lab=r}
C {lab_pin.sym} 2300 560 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2560 560 0 0 {name=M21 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 530 2580 500 {lab=x_n}
C {lab_pin.sym} 2580 500 0 1 {name=l85 sig_type=std_logic lab=x_n}
N 2580 590 2580 620 {lab=xx1}
C {lab_pin.sym} 2580 620 0 1 {name=l86 sig_type=std_logic lab=xx1}
C {lab_pin.sym} 2540 560 0 0 {name=l87 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2580 560 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2840 560 0 0 {name=M22 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 530 2860 500 {lab=xx1}
C {lab_pin.sym} 2860 500 0 1 {name=l89 sig_type=std_logic lab=xx1}
N 2860 590 2860 620 {lab=vss}
C {lab_pin.sym} 2860 620 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 560 0 0 {name=l91 sig_type=std_logic lab=r}
C {lab_pin.sym} 2860 560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2000 780 0 0 {name=M23 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 750 2020 720 {lab=x_n}
C {lab_pin.sym} 2020 720 0 1 {name=l93 sig_type=std_logic lab=x_n}
N 2020 810 2020 840 {lab=xx2}
C {lab_pin.sym} 2020 840 0 1 {name=l94 sig_type=std_logic lab=xx2}
C {lab_pin.sym} 1980 780 0 0 {name=l95 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2020 780 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2280 780 0 0 {name=M24 w=0.6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2300 750 2300 720 {lab=xx2}
C {lab_pin.sym} 2300 720 0 1 {name=l97 sig_type=std_logic lab=xx2}
N 2300 810 2300 840 {lab=vss}
C {lab_pin.sym} 2300 840 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 780 0 0 {name=l99 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2300 780 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2560 780 0 0 {name=M25 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 750 2580 720 {lab=vdd}
C {lab_pin.sym} 2580 720 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 2580 810 2580 840 {lab=xx3}
C {lab_pin.sym} 2580 840 0 1 {name=l102 sig_type=std_logic lab=xx3}
C {lab_pin.sym} 2540 780 0 0 {name=l103 sig_type=std_logic lab=sh_n}
C {lab_pin.sym} 2580 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2840 780 0 0 {name=M26 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 750 2860 720 {lab=xx3}
C {lab_pin.sym} 2860 720 0 1 {name=l105 sig_type=std_logic lab=xx3}
N 2860 810 2860 840 {lab=x_n}
C {lab_pin.sym} 2860 840 0 1 {name=l106 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2820 780 0 0 {name=l107 sig_type=std_logic lab=r}
C {lab_pin.sym} 2860 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2000 1000 0 0 {name=M27 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 970 2020 940 {lab=vdd}
C {lab_pin.sym} 2020 940 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 2020 1030 2020 1060 {lab=xx4}
C {lab_pin.sym} 2020 1060 0 1 {name=l110 sig_type=std_logic lab=xx4}
C {lab_pin.sym} 1980 1000 0 0 {name=l111 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2020 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2280 1000 0 0 {name=M28 w=1.2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 970 2300 940 {lab=xx4}
C {lab_pin.sym} 2300 940 0 1 {name=l113 sig_type=std_logic lab=xx4}
N 2300 1030 2300 1060 {lab=x_n}
C {lab_pin.sym} 2300 1060 0 1 {name=l114 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2260 1000 0 0 {name=l115 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2300 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {output inverter pair, drives a kit inverter, 20 ff and the arbiter} 2580 1330 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2000 1340 0 0 {name=M29 w=0.5u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 1310 2020 1280 {lab=y_b}
C {lab_pin.sym} 2020 1280 0 1 {name=l117 sig_type=std_logic lab=y_b}
N 2020 1370 2020 1400 {lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1340 0 0 {name=l119 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2020 1340 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2280 1340 0 0 {name=M30 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 1310 2300 1280 {lab=vdd}
C {lab_pin.sym} 2300 1280 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 2300 1370 2300 1400 {lab=y_b}
C {lab_pin.sym} 2300 1400 0 1 {name=l122 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2260 1340 0 0 {name=l123 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2300 1340 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 1560 0 0 {name=M31 w=1.5u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 1530 2020 1500 {lab=y}
C {lab_pin.sym} 2020 1500 0 1 {name=l125 sig_type=std_logic lab=y}
N 2020 1590 2020 1620 {lab=vss}
C {lab_pin.sym} 2020 1620 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1560 0 0 {name=l127 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2020 1560 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2280 1560 0 0 {name=M32 w=3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 1530 2300 1500 {lab=vdd}
C {lab_pin.sym} 2300 1500 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 2300 1590 2300 1620 {lab=y}
C {lab_pin.sym} 2300 1620 0 1 {name=l130 sig_type=std_logic lab=y}
C {lab_pin.sym} 2260 1560 0 0 {name=l131 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2300 1560 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {estimated wire loads} 3140 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1900 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 2000 1870 2000 1840 {lab=s}
C {lab_pin.sym} 2000 1840 0 1 {name=l133 sig_type=std_logic lab=s}
N 2000 1930 2000 1960 {lab=vss}
C {lab_pin.sym} 2000 1960 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 1900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 2280 1870 2280 1840 {lab=sd}
C {lab_pin.sym} 2280 1840 0 1 {name=l135 sig_type=std_logic lab=sd}
N 2280 1930 2280 1960 {lab=vss}
C {lab_pin.sym} 2280 1960 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 1900 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
N 2560 1870 2560 1840 {lab=r}
C {lab_pin.sym} 2560 1840 0 1 {name=l137 sig_type=std_logic lab=r}
N 2560 1930 2560 1960 {lab=vss}
C {lab_pin.sym} 2560 1960 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2840 1900 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
N 2840 1870 2840 1840 {lab=y}
C {lab_pin.sym} 2840 1840 0 1 {name=l139 sig_type=std_logic lab=y}
N 2840 1930 2840 1960 {lab=vss}
C {lab_pin.sym} 2840 1960 0 1 {name=l140 sig_type=std_logic lab=vss}
