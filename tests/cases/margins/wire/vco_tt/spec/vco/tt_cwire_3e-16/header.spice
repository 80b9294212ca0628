* tt cwire=3e-16
* (the corner's .include of the kit's model file 7nm_TT.pm is left out: the test reads .param cwire alone)
.option seed=1 
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=3e-16
.param vt_sigma=0.015
