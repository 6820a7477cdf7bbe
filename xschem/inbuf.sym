v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -6 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {vdd} -8 -36 0 0 0.2 0.2 {}
T {vss} -8 22 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -60 0 0 0.2 0.2 {}
