RUFEL fcnt bench: Johnson count at the top-band clock, stop with en = 0, restart from zero
* fcnt (transistors) is clocked by a DCO-like clock: a pulse source (20 ps edges) through two
* inverters, the second of 4 fins as the DCO's tap buffer is assumed to be. en comes from the
* logic through a codebuf-like inverter pair (a PWL source with 20 ps edges, placed off the
* clock's edges as an asynchronous signal). Each jc output is loaded by a 1-fin inverter (the
* logic's synchroniser input) and a local wire.
* Clock: the top band of each corner times 1.1, assumed 7.5 GHz at tt and ss and 9 GHz at ff (the
* deck tells ff by its supply, 0.735 V).
* Sequence (in clock periods T from power-up, all nodes at 0 V, supplies ramped in 200 ps):
*   en = 1 at 2.3 T, 0 at 68.3 T (more than one 48-cycle wrap), 1 again at 92.6 T, run to 126 T
*   (room for the first step 10 T after en, the latest the count accepts, and 11 more steps
*   2 T apart; the first step came 5.5 T after en at every corner of the CI run).
* Maximum step 2 ps, 1 ps at ff: at ff, -40 C, 1.5 ps and 2 ps abort with a time step too small
* at the first clock inverter within 1.4 ns (also through 1 kohm and 10 fF, with 20 or 30 ps
* edges); 3 ps aborted at tt. Against 1 ps and 140 T (CI run of 3d12bf2) at tt, ss and ff, run
* to 124 T: every figure the same but power_off_uw, 0.011 / 0.575 / -0.036 for 0.012 / 0.574 /
* -0.036 (leakage read as a mean over 18 T); CPU 117 / 108 / 157 s with 9 to 11 processes on
* the 8 cores. This deck (126 T) at tt: the same figures, 113 s.
* The deck writes fcnt.txt (ngspice wrdata of v(ck), v(en), v(jc0..jc11), v(xdut.ckj), i(vfc),
* v(vdd)); "tclsh scripts/count.tcl fcnt" prints from it:
*   count_errors     in each en = 1 window: the counter must leave the zero state within 10 T of
*                    en rising, then every change of jc must be one Johnson step, 2 T after the
*                    last (+-0.3 T), with at least 24 changes in the first window and 12 in the
*                    second; each miss is an error
*   wrap_cycles      clock periods between two passes through the zero state (48)
*   stopped_toggles  edges of jc0..jc11 and of the internal Johnson clock ckj from 3 T after en
*                    falls until en rises again (0)
*   power_mw         fcnt supply, counting; power_off_uw, from 6 T after en falls to en rising
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/tspc_dff.sp
.include ../analog/fcnt.sp
.param ftop={vdd > 0.72 ? 9e9 : 7.5e9}
.param fck={ftop}
.param tck={1/fck}
.csparam tstop={126/fck}
.param tmx={vdd > 0.72 ? 1e-12 : 2e-12}
.csparam tmxc={tmx}

.subckt binv vdd vss i o fins=2
NP o i vdd vdd pmos_lvt l=20n nfin={fins}
NN o i vss vss nmos_lvt l=20n nfin={fins}
.ends binv
* regular-Vt inverter for the first stage after an ideal source
.subckt sinv vdd vss i o fins=2
NP o i vdd vdd pmos_rvt l=20n nfin={fins}
NN o i vss vss nmos_rvt l=20n nfin={fins}
.ends sinv

* supplies; fcnt alone on vfc, for its power
Vdd vdd 0 pwl(0 0 200p {vdd})
Vfc vfc 0 pwl(0 0 200p {vdd})

* DCO-like clock
Vck ckp 0 pulse(0 {vdd} {0.5*tck} 20p 20p {0.5*tck-20p} {tck})
Xc1 vdd 0 ckp ckb sinv fins=2
Xc2 vdd 0 ckb ck  binv fins=4

* en from the logic
Ven enp 0 pwl(0 0 {2.3*tck} 0 {2.3*tck+20p} {vdd} {68.3*tck} {vdd} {68.3*tck+20p} 0
+ {92.6*tck} 0 {92.6*tck+20p} {vdd})
Xe1 vdd 0 enp enb sinv fins=1
Xe2 vdd 0 enb en  binv fins=2

Xdut vfc 0 en ck jc0 jc1 jc2 jc3 jc4 jc5 jc6 jc7 jc8 jc9 jc10 jc11 fcnt

* the logic's synchroniser inputs
Xl0  vdd 0 jc0  l0  binv fins=1
Xl1  vdd 0 jc1  l1  binv fins=1
Xl2  vdd 0 jc2  l2  binv fins=1
Xl3  vdd 0 jc3  l3  binv fins=1
Xl4  vdd 0 jc4  l4  binv fins=1
Xl5  vdd 0 jc5  l5  binv fins=1
Xl6  vdd 0 jc6  l6  binv fins=1
Xl7  vdd 0 jc7  l7  binv fins=1
Xl8  vdd 0 jc8  l8  binv fins=1
Xl9  vdd 0 jc9  l9  binv fins=1
Xl10 vdd 0 jc10 l10 binv fins=1
Xl11 vdd 0 jc11 l11 binv fins=1
* wire loads of the bench's nets
Cw1 ckb 0 {cwire}
Cw2 ck  0 {cwire}
Cw3 enb 0 {cwire}
Cw4 en  0 {cwire}
Cj0  jc0  0 {cwire}
Cj1  jc1  0 {cwire}
Cj2  jc2  0 {cwire}
Cj3  jc3  0 {cwire}
Cj4  jc4  0 {cwire}
Cj5  jc5  0 {cwire}
Cj6  jc6  0 {cwire}
Cj7  jc7  0 {cwire}
Cj8  jc8  0 {cwire}
Cj9  jc9  0 {cwire}
Cj10 jc10 0 {cwire}
Cj11 jc11 0 {cwire}

.options method=trap
.control
set num_threads=1
tran $&tmxc $&tstop 0 $&tmxc uic
wrdata fcnt.txt v(ck) v(en) v(jc0) v(jc1) v(jc2) v(jc3) v(jc4) v(jc5) v(jc6) v(jc7) v(jc8) v(jc9) v(jc10) v(jc11) v(xdut.ckj) i(vfc) v(vdd)
print length(time)
rusage totiter time
.endc
.end
