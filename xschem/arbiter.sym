v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=req_a dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=req_b dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=grant_a dir=out}
B 5 97.5 17.5 102.5 22.5 {name=grant_b dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {req_a} -75 -26 0 0 0.2 0.2 {}
T {req_b} -75 14 0 0 0.2 0.2 {}
T {grant_a} 75 -26 0 1 0.2 0.2 {}
T {grant_b} 75 14 0 1 0.2 0.2 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
T {vss} -8 42 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
