* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665
.param cwire=3.45e-16
