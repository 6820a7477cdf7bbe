v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -60 0 0 {name=M1 w=0.15u l=3.4u m=1 model=sg13_lv_pmos spiceprefix=X}
T {a mirror of b-pmos at about 2.3 percent of the slow current at code 0} 100 -70 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 60 0 0 {name=M2 w=0.3u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch on the r side, so s sees the same gate load at every code} 100 50 0 0 0.2 0.2 {}
N -100 -140 20 -140 {lab=vdd}
N 20 -90 20 -140 {lab=vdd}
C {iopin.sym} -100 -140 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -30 20 30 {lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=tail}
N -100 -60 -20 -60 {lab=s}
C {ipin.sym} -100 -60 0 0 {name=l5 lab=s}
N -100 60 -20 60 {lab=en_n}
C {ipin.sym} -100 60 0 0 {name=l6 lab=en_n}
N 20 90 20 140 {lab=r}
N 20 140 140 140 {lab=r}
C {iopin.sym} 140 140 0 0 {name=l7 lab=r}
T {the leg is on while en_n is low} -100 190 0 0 0.2 0.2 {}
