v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 70 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=in2 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=y dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=r dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=s dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=sd dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=k dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in1} -75 -26 0 0 0.2 0.2 {}
T {in2} -75 14 0 0 0.2 0.2 {}
T {y} 75 -46 0 1 0.2 0.2 {}
T {r} 75 -6 0 1 0.2 0.2 {}
T {s} 75 34 0 1 0.2 0.2 {}
T {sd} 75 54 0 1 0.2 0.2 {}
T {k} -75 54 0 0 0.2 0.2 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
T {vss} -8 42 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
