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
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} -30 155 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
L 4 -80 10 -60 10 {}
T {inp} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
L 4 -80 30 -60 30 {}
T {inn} -55 24 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=outp dir=out}
L 4 60 10 80 10 {}
T {outp} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
L 4 60 30 80 30 {}
T {outn} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vc dir=in}
L 4 -80 50 -60 50 {}
T {vc} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=b0 dir=in}
L 4 -80 70 -60 70 {}
T {b0} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=b1 dir=in}
L 4 -80 90 -60 90 {}
T {b1} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=b2 dir=in}
L 4 -80 110 -60 110 {}
T {b2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=b3 dir=in}
L 4 -80 130 -60 130 {}
T {b3} -55 124 0 0 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
L 4 60 50 80 50 {}
T {vdd} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0.2 0.2 {}
