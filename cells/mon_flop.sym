v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -40 70 40 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=d dir=in}
L 4 -90 -20 -70 -20 {}
T {d} -66 -26 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=db dir=in}
L 4 -90 0 -70 0 {}
T {db} -66 -6 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=clk dir=in}
L 4 -90 20 -70 20 {}
T {clk} -66 14 0 0 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=q dir=out}
L 4 70 -20 90 -20 {}
T {q} 66 -26 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -20 -40 -20 -60 {}
T {vdd} -16 -36 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 40 20 60 {}
T {vss} 24 24 0 0 0.15 0.15 {}
