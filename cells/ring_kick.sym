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
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
T {@symname} -30 215 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=n0 dir=inout}
L 4 60 10 80 10 {}
T {n0} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=n1 dir=inout}
L 4 60 30 80 30 {}
T {n1} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=n2 dir=inout}
L 4 60 50 80 50 {}
T {n2} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=n3 dir=inout}
L 4 60 70 80 70 {}
T {n3} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=n4 dir=inout}
L 4 60 90 80 90 {}
T {n4} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=n5 dir=inout}
L 4 60 110 80 110 {}
T {n5} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=n6 dir=inout}
L 4 60 130 80 130 {}
T {n6} 55 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=n7 dir=inout}
L 4 60 150 80 150 {}
T {n7} 55 144 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
L 4 -80 30 -60 30 {}
T {vdd} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 4 -80 50 -60 50 {}
T {vss} -55 44 0 0 0.2 0.2 {}
