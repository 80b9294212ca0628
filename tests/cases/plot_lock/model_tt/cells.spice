.subckt lpf vc vss
R1 vc n1 {6k*rscale} m=1
C1 n1 vss {30p*cscale} m=1
C2 vc vss {1.8p*cscale} m=1
Cw1 vc vss {cwire} m=1
Cw2 n1 vss {cwire} m=1
.ends lpf
