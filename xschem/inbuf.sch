v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 60 0 0 {name=p2 lab=out}
C {iopin.sym} -600 120 2 0 {name=p3 lab=vdd}
C {iopin.sym} -600 180 2 0 {name=p4 lab=vss}
C {lv_pmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reset edge only} -20 45 0 0 0.12 0.12 {}
C {lv_nmos.sym} 320 0 0 0 {name=M2a w=3u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {four units at 0.3 um, their gates load the 2 kohm input} 300 45 0 0 0.12 0.12 {}
C {lv_nmos.sym} 640 0 0 0 {name=M2b w=3u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 660 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 960 0 0 0 {name=M2c w=3u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1280 0 0 0 {name=M2d w=3u l=0.3u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1300 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1600 0 0 0 {name=M3a w=10u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {four units at 0.3 um, drives the generator input} 1580 45 0 0 0.12 0.12 {}
C {lv_pmos.sym} 0 240 0 0 {name=M3b w=10u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 240 0 0 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 320 240 0 0 {name=M3c w=10u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 270 0 1 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 240 0 0 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 340 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 640 240 0 0 {name=M3d w=10u l=0.3u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 270 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 240 0 0 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 660 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 960 240 0 0 {name=M4 w=6u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l39 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset edge, holds out low while the supply ramps} 940 285 0 0 0.12 0.12 {}
