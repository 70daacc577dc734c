RUFEL fcnt bench: Johnson count at the top clock (1.1 x the logic's reach), stop with en = 0, restart from zero
* fcnt (transistors) is clocked by a DCO-like clock: a pulse source (20 ps edges) through two
* inverters, the second of 4 fins as the DCO's tap buffer is assumed to be. en comes from the
* logic through a codebuf-like inverter pair (a PWL source with 20 ps edges, placed off the
* clock's edges as an asynchronous signal). Each jc output is loaded by a 1-fin inverter (the
* logic's synchroniser input) and a local wire.
* Clock: 1.1 times the highest DCO frequency that the logic can put on the counter at the corner
* (its reach: scripts/reach.tcl, `make reach`, on the dco bench's tuning table: the band
* search's trials and end bands, the relock's counts, and a self-started relock's start at the
* tracking band's rail).
* Reach from the dco bench (signoff sim, 2026-12-22): tt 8.900 GHz (a relock from the low
* channels to 6.0 GHz predicts band 62, counted at fine 128), ss 6.194 GHz (band 63 at fine 0), ff
* 14.959 GHz (a relock clamped to band 63, whose count aliases above 12 GHz: band 63 at fine 0,
* held with band_fail); at the crossings (the dco bench at sc_lo and fh_lo, signoff sim of
* scripts/crossings.tcl's configuration, outside CI, 2026-12-22) sc 8.505 GHz and fh
* 8.693 GHz (relocks from the low channels to bands 63 and 58 at fine 128), the faster
* passives' of each pair taken for both. The corner comes from what the header sets, so that
* the crossings (ff's model card at 0.665 V) find theirs: the process from the model card's
* oxide (eot 1.0 / 1.25 / 0.75 nm in 7nm_TT / SS / FF.pm), the temperature from Rtk's
* coefficient, the supply from vdd.
* At ff the counter does not count at 16.46 GHz (count_errors 26, signoff sim 2026-12-22; right
* at 13.2, 14.5 and 15.5 GHz, 24 errors at 16.0 GHz, outside CI), so ff's clock is 15.5 GHz:
* it covers the reach once rufel_pkg's REL_SPAN bounds the relock (8 bands: ff 6.674 GHz; tt
* 6.987, ss 6.194, sc 7.152, fh 6.798; scripts/reach.tcl on the same tables, 2026-12-22), not
* the reach without it, where `make reach` fails. The logic misreads the counter from 12 GHz
* up whatever the transistors do, so the search keeps that bound (design failures record,
* "Divider and counter at the logic's reach").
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
* top clocks (Hz), 1.1 x the reach above (`make reach` checks them against the dco bench)
.csparam ftop_tt = 9.79e9
.csparam ftop_ss = 6.82e9
.csparam ftop_ff = 15.5e9
.csparam ftop_sc = 9.36e9
.csparam ftop_fh = 9.57e9
.csparam vddc={vdd}
.param fck=7.5e9
* the temperature probe: 1 kohm at 27 C, 1 % a degree
Vtk tk 0 1
Rtk tk 0 1k tc1=0.01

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
Vck ckp 0 pulse(0 {vdd} {0.5/fck} 20p 20p {0.5/fck-20p} {1/fck})
Xc1 vdd 0 ckp ckb sinv fins=2
Xc2 vdd 0 ckb ck  binv fins=4

* en from the logic
Ven enp 0 pwl(0 0 {2.3/fck} 0 {2.3/fck+20p} {vdd} {68.3/fck} {vdd} {68.3/fck+20p} 0
+ {92.6/fck} 0 {92.6/fck+20p} {vdd})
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
* the corner (see the header): the clock and the maximum step, 2 ps (1 ps on ff's model card)
* and at most a 50th of the period
op
let eot = @nmos_lvt[eot]
let tk = 27 + (1 / (-i(vtk)) / 1000 - 1) / 0.01
let ft = 0
let tmx = 2e-12
if abs(eot - 1e-9) < 0.05e-9
  let ft = ftop_tt
end
if abs(eot - 1.25e-9) < 0.05e-9
  let ft = ftop_ss
  if tk < 50
    let ft = ftop_sc
  end
end
if abs(eot - 0.75e-9) < 0.05e-9
  let tmx = 1e-12
  let ft = ftop_ff
  if vddc < 0.7
    let ft = ftop_fh
  end
end
if ft = 0
  echo "fcnt: no corner for the model card (eot $&eot)"
  quit 1
end
if tmx > 1 / (50 * ft)
  let tmx = 1 / (50 * ft)
end
let tstop = 126 / ft
echo "fcnt: clock $&ft Hz, eot $&eot, $&tk C, vdd $&vddc V, step $&tmx"
alterparam fck = $&ft
reset
tran $&tmx $&tstop 0 $&tmx uic
wrdata fcnt.txt v(ck) v(en) v(jc0) v(jc1) v(jc2) v(jc3) v(jc4) v(jc5) v(jc6) v(jc7) v(jc8) v(jc9) v(jc10) v(jc11) v(xdut.ckj) i(vfc) v(vdd)
print length(time)
rusage totiter time
.endc
.end
