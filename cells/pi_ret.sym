v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
L 7 -100 0 -80 0 {}
T {d} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p dir=in}
L 7 -100 20 -80 20 {}
T {p} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pb dir=in}
L 7 -100 40 -80 40 {}
T {pb} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 7 80 0 100 0 {}
T {q} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
L 7 80 20 100 20 {}
T {qb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
