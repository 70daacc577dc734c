* ss
.option seed=1 reltol=1e-3
.option seed=2
.param vdd=0.665
