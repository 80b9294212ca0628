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
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
T {@symname} -30 135 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ref dir=in}
L 4 -80 10 -60 10 {}
T {ref} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=fb dir=in}
L 4 -80 30 -60 30 {}
T {fb} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pre dir=in}
L 4 -80 50 -60 50 {}
T {pre} -55 44 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=up dir=out}
L 4 60 10 80 10 {}
T {up} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=upb dir=out}
L 4 60 30 80 30 {}
T {upb} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=dn dir=out}
L 4 60 50 80 50 {}
T {dn} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=dnb dir=out}
L 4 60 70 80 70 {}
T {dnb} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=vdd dir=inout}
L 4 60 90 80 90 {}
T {vdd} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=vss dir=inout}
L 4 60 110 80 110 {}
T {vss} 55 104 0 1 0.2 0.2 {}
