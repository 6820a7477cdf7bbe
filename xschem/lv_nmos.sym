v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=1 m=@m ad='@w\\\\*0.34u' as='@w\\\\*0.34u' pd='2*(@w\\\\+0.34u)' ps='2*(@w\\\\+0.34u)'"
template="name=M1
w=1u
l=0.13u
m=1
model=sg13_lv_nmos
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -15 0 15 {}
L 4 7.5 -20 7.5 20 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 0 20 0 {}
P 4 4 12.5 15 17.5 17.5 12.5 20 12.5 15 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -34 0 0 0.2 0.2 {}
T {w=@w} 25 8 0 0 0.15 0.15 {layer=13}
T {l=@l} 25 18 0 0 0.15 0.15 {layer=13}
