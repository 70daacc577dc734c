* dtc_mismatch test: two cells as a netlist holds them (subckts dtc and iref)
.subckt dtc vdd vss q g0 vbp
Nu0a x0 vbp su0a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_x0 x0 vss {cwire}
Nsw0 q g0 x0 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
.ends dtc
.subckt iref vdd vss en vbp
N1 a a vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
.ends iref
