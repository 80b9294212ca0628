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
L 4 80 -20 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph0 dir=in}
L 7 -100 0 -80 0 {}
T {ph0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ph1 dir=in}
L 7 -100 20 -80 20 {}
T {ph1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ph2 dir=in}
L 7 -100 40 -80 40 {}
T {ph2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ph3 dir=in}
L 7 -100 60 -80 60 {}
T {ph3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ph4 dir=in}
L 7 -100 80 -80 80 {}
T {ph4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ph5 dir=in}
L 7 -100 100 -80 100 {}
T {ph5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ph6 dir=in}
L 7 -100 120 -80 120 {}
T {ph6} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ph7 dir=in}
L 7 -100 140 -80 140 {}
T {ph7} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=g0 dir=in}
L 7 -100 160 -80 160 {}
T {g0} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=g0b dir=in}
L 7 -100 180 -80 180 {}
T {g0b} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=g1 dir=in}
L 7 -100 200 -80 200 {}
T {g1} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=g1b dir=in}
L 7 -100 220 -80 220 {}
T {g1b} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=g2 dir=in}
L 7 -100 240 -80 240 {}
T {g2} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=g2b dir=in}
L 7 -100 260 -80 260 {}
T {g2b} -75 254 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ep dir=out}
L 7 80 0 100 0 {}
T {ep} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=en dir=out}
L 7 80 20 100 20 {}
T {en} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=op dir=out}
L 7 80 40 100 40 {}
T {op} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=on dir=out}
L 7 80 60 100 60 {}
T {on} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=end dir=out}
L 7 80 80 100 80 {}
T {end} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ond dir=out}
L 7 80 100 100 100 {}
T {ond} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 7 80 120 100 120 {}
T {vdd} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 7 80 140 100 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
T {@symname} -30 285 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
