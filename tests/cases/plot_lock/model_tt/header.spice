* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param vt_sigma=0.015
