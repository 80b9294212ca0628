v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -30 70 30 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} -60 35 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=a dir=in}
L 4 -90 -10 -70 -10 {}
T {a} -66 -16 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=b dir=in}
L 4 -90 10 -70 10 {}
T {b} -66 4 0 0 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=y dir=out}
L 4 70 -10 90 -10 {}
T {y} 66 -16 0 1 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=yb dir=out}
L 4 70 10 90 10 {}
T {yb} 66 4 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
L 4 -20 -30 -20 -50 {}
T {vdd} -16 -26 0 0 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 20 30 20 50 {}
T {vss} 24 14 0 0 0.15 0.15 {}
