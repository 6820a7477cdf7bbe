v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} -1000 -200 0 0 {name=M1 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_pmos.sym} -560 -200 0 0 {name=M2 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_nmos.sym} -800 -60 0 0 {name=M3 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lv_nmos.sym} -800 40 0 0 {name=M4 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lv_pmos.sym} -800 180 0 0 {name=M5 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_nmos.sym} -800 280 0 0 {name=M6 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, it only resets n_a while req_a is low} -900 -210 0 0 0.2 0.2 {}
T {1u against the 2u stack with M4 puts the trip near mid-rail} -460 -210 0 0 0.2 0.2 {}
T {2u like the cross device, req on top so its edge acts at once} -700 -70 0 0 0.2 0.2 {}
T {cross pull-down, 2u for fast resolution and low offset} -700 30 0 0 0.2 0.2 {}
T {passes n_b once n_b - n_a exceeds vtp, 0.5u drives the flip-flop} -700 170 0 0 0.2 0.2 {}
T {small, holds grant_a low while the latch is metastable} -700 270 0 0 0.2 0.2 {}
N -980 -170 -980 -130 {lab=n_a}
N -980 -130 -780 -130 {lab=n_a}
N -780 -130 -540 -130 {lab=n_a}
N -540 -170 -540 -130 {lab=n_a}
N -780 -130 -780 -90 {lab=n_a}
N -540 -130 -300 -130 {lab=n_a}
C {lab_pin.sym} -300 -130 0 1 {name=l1 sig_type=std_logic lab=n_a}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -300 -70 0 1 {name=l2 sig_type=std_logic lab=vss}
N -780 -30 -780 -10 {lab=x_a}
N -780 -10 -780 10 {lab=x_a}
C {lab_pin.sym} -780 -10 0 0 {name=l3 sig_type=std_logic lab=x_a}
C {lab_pin.sym} -780 70 0 0 {name=l4 sig_type=std_logic lab=vss}
N -980 -230 -980 -260 {lab=vdd}
N -540 -230 -540 -260 {lab=vdd}
C {lab_pin.sym} -1020 -200 0 0 {name=l5 sig_type=std_logic lab=req_a}
C {lab_pin.sym} -580 -200 0 0 {name=l6 sig_type=std_logic lab=n_b}
N -1160 -60 -820 -60 {lab=req_a}
C {ipin.sym} -1160 -60 0 0 {name=l7 lab=req_a}
C {lab_pin.sym} -820 40 0 0 {name=l8 sig_type=std_logic lab=n_b}
C {lab_pin.sym} -820 180 0 0 {name=l9 sig_type=std_logic lab=n_a}
C {lab_pin.sym} -820 280 0 0 {name=l10 sig_type=std_logic lab=n_a}
N -780 150 -780 130 {lab=n_b}
C {lab_pin.sym} -780 130 0 0 {name=l11 sig_type=std_logic lab=n_b}
C {lab_pin.sym} -780 310 0 0 {name=l12 sig_type=std_logic lab=vss}
N -780 210 -780 230 {lab=grant_a}
N -780 230 -780 250 {lab=grant_a}
N -780 230 -1160 230 {lab=grant_a}
C {opin.sym} -1160 230 2 0 {name=l13 lab=grant_a}
C {lab_pin.sym} -980 -200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1000 -200 0 1 {name=M7 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_pmos.sym} 560 -200 0 1 {name=M8 w=1u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_nmos.sym} 800 -60 0 1 {name=M9 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lv_nmos.sym} 800 40 0 1 {name=M10 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lv_pmos.sym} 800 180 0 1 {name=M11 w=0.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_nmos.sym} 800 280 0 1 {name=M12 w=0.3u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, it only resets n_b while req_b is low} 900 -210 0 1 0.2 0.2 {}
T {1u against the 2u stack with M10 puts the trip near mid-rail} 460 -210 0 1 0.2 0.2 {}
T {2u like the cross device, req on top so its edge acts at once} 700 -70 0 1 0.2 0.2 {}
T {cross pull-down, 2u for fast resolution and low offset} 700 30 0 1 0.2 0.2 {}
T {passes n_a once n_a - n_b exceeds vtp, 0.5u drives the flip-flop} 700 170 0 1 0.2 0.2 {}
T {small, holds grant_b low while the latch is metastable} 700 270 0 1 0.2 0.2 {}
N 980 -170 980 -130 {lab=n_b}
N 980 -130 780 -130 {lab=n_b}
N 780 -130 540 -130 {lab=n_b}
N 540 -170 540 -130 {lab=n_b}
N 780 -130 780 -90 {lab=n_b}
N 540 -130 300 -130 {lab=n_b}
C {lab_pin.sym} 300 -130 0 0 {name=l20 sig_type=std_logic lab=n_b}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l21 sig_type=std_logic lab=vss}
N 780 -30 780 -10 {lab=x_b}
N 780 -10 780 10 {lab=x_b}
C {lab_pin.sym} 780 -10 0 1 {name=l22 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 780 70 0 1 {name=l23 sig_type=std_logic lab=vss}
N 980 -230 980 -260 {lab=vdd}
N 540 -230 540 -260 {lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 sig_type=std_logic lab=req_b}
C {lab_pin.sym} 580 -200 0 1 {name=l25 sig_type=std_logic lab=n_a}
N 1160 -60 820 -60 {lab=req_b}
C {ipin.sym} 1160 -60 2 0 {name=l26 lab=req_b}
C {lab_pin.sym} 820 40 0 1 {name=l27 sig_type=std_logic lab=n_a}
C {lab_pin.sym} 820 180 0 1 {name=l28 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 820 280 0 1 {name=l29 sig_type=std_logic lab=n_b}
N 780 150 780 130 {lab=n_a}
C {lab_pin.sym} 780 130 0 1 {name=l30 sig_type=std_logic lab=n_a}
C {lab_pin.sym} 780 310 0 1 {name=l31 sig_type=std_logic lab=vss}
N 780 210 780 230 {lab=grant_b}
N 780 230 780 250 {lab=grant_b}
N 780 230 1160 230 {lab=grant_b}
C {opin.sym} 1160 230 0 0 {name=l32 lab=grant_b}
C {lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 180 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 40 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 280 0 0 {name=l38 sig_type=std_logic lab=vss}
N -1160 -260 -980 -260 {lab=vdd}
N -980 -260 -540 -260 {lab=vdd}
N -540 -260 540 -260 {lab=vdd}
N 540 -260 980 -260 {lab=vdd}
C {iopin.sym} -1160 -260 2 0 {name=l39 lab=vdd}
C {iopin.sym} -1160 380 2 0 {name=l40 lab=vss}
C {lab_pin.sym} -1160 380 0 1 {name=l41 sig_type=std_logic lab=vss}
T {both halves are mirror images with equal loads, so the latch has no built-in offset} -1160 440 0 0 0.2 0.2 {}
T {c1 and c2 stand for the cross-coupled wires, about 10 um each over latch and filter} -1160 465 0 0 0.2 0.2 {}
