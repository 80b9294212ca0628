* ss cwire=3e-16
* (the corner's .include of the kit's model file 7nm_SS.pm is left out: the test reads .param cwire alone)
.option seed=1 
.temp 100
.param vdd=0.665
.param rscale=1.2
.param cscale=1.1
.param cwire=3e-16
.param vt_sigma=0.015
