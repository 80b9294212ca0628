v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -190 70 190 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} -60 195 0 0 0.2 0.2 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=in0 dir=in}
L 4 -90 -170 -70 -170 {}
T {in0} -66 -176 0 0 0.15 0.15 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=in1 dir=in}
L 4 -90 -150 -70 -150 {}
T {in1} -66 -156 0 0 0.15 0.15 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=in2 dir=in}
L 4 -90 -130 -70 -130 {}
T {in2} -66 -136 0 0 0.15 0.15 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=in3 dir=in}
L 4 -90 -110 -70 -110 {}
T {in3} -66 -116 0 0 0.15 0.15 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=in4 dir=in}
L 4 -90 -90 -70 -90 {}
T {in4} -66 -96 0 0 0.15 0.15 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=in5 dir=in}
L 4 -90 -70 -70 -70 {}
T {in5} -66 -76 0 0 0.15 0.15 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=in6 dir=in}
L 4 -90 -50 -70 -50 {}
T {in6} -66 -56 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=in7 dir=in}
L 4 -90 -30 -70 -30 {}
T {in7} -66 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=in8 dir=in}
L 4 -90 -10 -70 -10 {}
T {in8} -66 -16 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=in9 dir=in}
L 4 -90 10 -70 10 {}
T {in9} -66 4 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=sa0 dir=in}
L 4 -90 30 -70 30 {}
T {sa0} -66 24 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=sa1 dir=in}
L 4 -90 50 -70 50 {}
T {sa1} -66 44 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=sa2 dir=in}
L 4 -90 70 -70 70 {}
T {sa2} -66 64 0 0 0.15 0.15 {}
B 5 -92.5 87.5 -87.5 92.5 {name=sa3 dir=in}
L 4 -90 90 -70 90 {}
T {sa3} -66 84 0 0 0.15 0.15 {}
B 5 -92.5 107.5 -87.5 112.5 {name=sb0 dir=in}
L 4 -90 110 -70 110 {}
T {sb0} -66 104 0 0 0.15 0.15 {}
B 5 -92.5 127.5 -87.5 132.5 {name=sb1 dir=in}
L 4 -90 130 -70 130 {}
T {sb1} -66 124 0 0 0.15 0.15 {}
B 5 -92.5 147.5 -87.5 152.5 {name=sb2 dir=in}
L 4 -90 150 -70 150 {}
T {sb2} -66 144 0 0 0.15 0.15 {}
B 5 -92.5 167.5 -87.5 172.5 {name=sb3 dir=in}
L 4 -90 170 -70 170 {}
T {sb3} -66 164 0 0 0.15 0.15 {}
B 5 87.5 -172.5 92.5 -167.5 {name=a dir=out}
L 4 70 -170 90 -170 {}
T {a} 66 -176 0 1 0.15 0.15 {}
B 5 87.5 -152.5 92.5 -147.5 {name=b dir=out}
L 4 70 -150 90 -150 {}
T {b} 66 -156 0 1 0.15 0.15 {}
B 5 -22.5 -212.5 -17.5 -207.5 {name=vdd dir=inout}
L 4 -20 -190 -20 -210 {}
T {vdd} -16 -186 0 0 0.15 0.15 {}
B 5 17.5 207.5 22.5 212.5 {name=vss dir=inout}
L 4 20 190 20 210 {}
T {vss} 24 174 0 0 0.15 0.15 {}
