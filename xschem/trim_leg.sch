v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 2 0 {name=p1 lab=vdd}
C {ipin.sym} -600 60 0 0 {name=p2 lab=k}
C {ipin.sym} -600 120 0 0 {name=p3 lab=en_n}
C {iopin.sym} -600 180 2 0 {name=p4 lab=r}
C {lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=2u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror of k, a step of 2.4 to 3.3 percent of the slow current at the lock point} -20 45 0 0 0.12 0.12 {}
C {lv_pmos.sym} 320 0 0 0 {name=M2 w=0.3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=r}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {switch on the r side, so k sees the same gate load at every code} 300 45 0 0 0.12 0.12 {}
T {the leg is on while en_n is low} 2000 0 0 0 0.2 0.2 {}
