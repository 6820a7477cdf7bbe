v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -80 0 0 {name=M1 w=1.5u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
T {untimed reset of mid, kept small} 100 -90 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 80 0 0 {name=M2 w=4u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries the timed edge, wide for speed and low spread} 100 70 0 0 0.2 0.2 {}
C {lv_pmos.sym} 520 -80 0 0 {name=M3 w=12u l=0.13u m=1 model=sg13_lv_pmos spiceprefix=X}
T {carries the timed edge into 5 to 15 ff} 620 -90 0 0 0.2 0.2 {}
C {lv_nmos.sym} 520 80 0 0 {name=M4 w=2u l=0.13u m=1 model=sg13_lv_nmos spiceprefix=X}
T {untimed reset of out} 620 70 0 0 0.2 0.2 {}
N -20 -80 -20 0 {lab=in}
N -20 0 -20 80 {lab=in}
N -100 0 -20 0 {lab=in}
C {ipin.sym} -100 0 0 0 {name=l1 lab=in}
N 20 -50 20 0 {lab=mid}
N 20 0 20 50 {lab=mid}
N 20 0 500 0 {lab=mid}
N 500 -80 500 0 {lab=mid}
N 500 0 500 80 {lab=mid}
C {lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=mid}
N 540 -50 540 0 {lab=out}
N 540 0 540 50 {lab=out}
N 540 0 800 0 {lab=out}
C {opin.sym} 800 0 0 0 {name=l3 lab=out}
N -100 -140 20 -140 {lab=vdd}
N 20 -140 540 -140 {lab=vdd}
N 20 -110 20 -140 {lab=vdd}
N 540 -110 540 -140 {lab=vdd}
C {iopin.sym} -100 -140 2 0 {name=l4 lab=vdd}
N -100 140 20 140 {lab=vss}
N 20 140 540 140 {lab=vss}
N 20 110 20 140 {lab=vss}
N 540 110 540 140 {lab=vss}
C {iopin.sym} -100 140 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l9 sig_type=std_logic lab=vss}
T {only the rising input edge is timed, so both stages are skewed toward it} -100 200 0 0 0.2 0.2 {}
T {every net is under a few um, so no wire load is added} -100 225 0 0 0.2 0.2 {}
