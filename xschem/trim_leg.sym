v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
B 5 77.5 -2.5 82.5 2.5 {name=r dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=k dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en_n dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {k} -55 -26 0 0 0.2 0.2 {}
T {en_n} -55 14 0 0 0.2 0.2 {}
T {r} 55 -6 0 1 0.2 0.2 {}
T {vdd} -8 -46 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
