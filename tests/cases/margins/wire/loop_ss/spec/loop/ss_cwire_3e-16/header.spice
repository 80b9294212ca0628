* ss cwire=3e-16
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 100
.param vdd=0.665
.param rscale=1.2
.param cscale=1.1
.param cwire=3e-16
.param vt_sigma=0.015
