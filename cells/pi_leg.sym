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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ap dir=in}
L 7 -100 0 -80 0 {}
T {ap} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=an dir=in}
L 7 -100 20 -80 20 {}
T {an} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bp dir=in}
L 7 -100 40 -80 40 {}
T {bp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bn dir=in}
L 7 -100 60 -80 60 {}
T {bn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t dir=in}
L 7 -100 80 -80 80 {}
T {t} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=tb dir=in}
L 7 80 0 100 0 {}
T {tb} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ibn dir=in}
L 7 -100 100 -80 100 {}
T {ibn} -75 94 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outp dir=out}
L 7 80 20 100 20 {}
T {outp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out}
L 7 80 40 100 40 {}
T {outn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 7 80 60 100 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 7 80 80 100 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {@symname} -30 145 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
