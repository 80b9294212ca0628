v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} -30 95 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pre dir=in}
L 4 -80 10 -60 10 {}
T {pre} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vc dir=inout}
L 4 60 10 80 10 {}
T {vc} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vc1 dir=inout}
L 4 60 30 80 30 {}
T {vc1} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
L 4 60 50 80 50 {}
T {vdd} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0.2 0.2 {}
