RUFEL divider bench: ratio counts, pipeline, div_r widths and power, at the top clock (1.1 x the logic's reach) and at 3.6 GHz
* The divider (transistors) is clocked by a DCO-like clock: a pulse source (20 ps edges) through
* two inverters, the second of 4 fins as the DCO's divider tap buffer is assumed to be. Its ratio
* pins are driven as the logic drives them: a one-hot ring of five flops clocked by the falling
* edge of div_r (the logic's clk_div domain, XSPICE) steps the ratio 15, 16, 20, 24, 25 and
* again, through a converter with 20 ps edges and an inverter pair like codebuf. div_r is loaded
* by the precharge generator's first flop (a tspc_dff on the same clock), a 4-fin inverter (the
* generator's latch clock) and the logic's clk_div clock root (an 8-fin inverter, 2 fF of wire).
* Clocks: the top clock, 1.1 times the highest DCO frequency that the logic can put on the
* divider at the corner (its reach: scripts/reach.tcl, `make reach`, on the dco bench's tuning
* table: the band search's trials, relocks, ALIGN's move and tracking at fine 0), then 3.6 GHz
* (below the lowest band).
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
* The divider counted right at every one of them (signoff sim at tt, ss, ff; the crossings
* outside CI; 2026-12-22).
* Each run is 162 clock periods from power-up (all nodes at 0 V, supplies ramped in 200 ps; the
* first div_r edge and the two division cycles after it, and any interval that starts in the
* first 20 clock periods, are the chain's start-up and are not judged), which judges at least
* five intervals, the five ratios and the changes between them.
* Maximum step 2 ps at both clocks, 1 ps at the top clock at ff: with larger steps ASAP7 aborted
* some runs with a time step too small (3 ps at ff here; 1.5 ps and 2 ps on the fcnt bench at ff,
* whose clock input is this one). At tt, 3 ps and 4 ps gave the same counts and a delay within
* 0.5 ps of 1 ps and 2 ps; 4 ps at 3.6 GHz started the ratio ring one ratio later (the ring's
* first edges race the chain's start-up), so 3.6 GHz keeps 2 ps. Against the CI run of 3d12bf2
* (top clock at 1 ps): every figure the same at ss; at tt delay_ps 30.8 for 30.7 (30.79 for
* 30.71) and power_mw 0.0420 for 0.0419; ff runs as it did (not rerun). CPU 358 s at tt and
* 275 s at ss, with 4 to 11 processes on the 8 cores.
* The deck writes divider_top.txt and divider_low.txt (ngspice wrdata of v(ck), v(div_r),
* v(p0..p4), i(vdiv), v(vdd)); "tclsh scripts/count.tcl divider" prints the figures from them:
*   count_errors    intervals whose count of clock edges differs from the ratio on the pins at
*                   its first div_r edge (the contract's pipeline), plus any judged interval or
*                   ratio missing; both runs
*   latency_cycles  L such that the ratio sampled at edge k sets the interval from edge k+L to
*                   k+L+1 in both runs (-1 if no L in 0..2 fits)
*   div_r_high_min_cycles, div_r_low_min_cycles, delay_ps (clock edge to div_r), f_top_ghz,
*   power_mw (divider supply, top clock), power_mw_low (3.6 GHz)
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/tspc_dff.sp
.include ../analog/div23.sp
.include ../analog/divider.sp
* top clocks (Hz), 1.1 x the reach above (`make reach` checks them against the dco bench)
.csparam ftop_tt = 9.79e9
.csparam ftop_ss = 6.82e9
.csparam ftop_ff = 16.46e9
.csparam ftop_sc = 9.36e9
.csparam ftop_fh = 9.57e9
.csparam vddc={vdd}
.csparam ncyc=162
.param fck=3.6e9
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

* supplies, ramped up in 200 ps from all nodes at 0 V (a power-up: the chain's dynamic nodes
* give the operating point no unique solution); the divider alone on vdiv, for its power
Vdd  vdd  0 pwl(0 0 200p {vdd})
Vdiv vdiv 0 pwl(0 0 200p {vdd})

* DCO-like clock
Vck ckp 0 pulse(0 {vdd} {0.5/fck} 20p 20p {0.5/fck-20p} {1/fck})
Xc1 vdd 0 ckp ckb sinv fins=2
Xc2 vdd 0 ckb ck  binv fins=4

* the device under test
Xdut vdiv 0 ck p0 p1 p2 p3 p4 div_r divider

* div_r's next stages: the precharge generator's first flop and latch clock, and the logic's
* clk_div clock root (an 8-fin inverter and 2 fF of wire, as ref_clk's root in the loop deck;
* review R21) with the net's own wire
Xpg vdd 0 ck div_r pgq tspc_dff
Xlk vdd 0 div_r lkb binv fins=4
Xcr vdd 0 div_r crb sinv fins=8
Cdr div_r 0 {2f*cscale}
Cdw div_r 0 {cwire}
Cw5 crb 0 {cwire}

* the logic: one-hot ring on the falling edge of div_r; ratio 15, 16, 20, 24, 25
Aadc [div_r] [dr] adcb
.model adcb adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
Aick dr drn dinv
.model dinv d_inverter(rise_delay=5p fall_delay=5p)
A0 s4 drn null null s0 s0n dff1
A1 s0 drn null null s1 s1n dff0
A2 s1 drn null null s2 s2n dff0
A3 s2 drn null null s3 s3n dff0
A4 s3 drn null null s4 s4n dff0
.model dff1 d_dff(ic=1 clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model dff0 d_dff(ic=0 clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
* 15 = 01111 (s0), 16 = 10000 (s1), 20 = 10100 (s2), 24 = 11000 (s3), 25 = 11001 (s4)
Ab0 [s0 s4] b0 dor
Ab2 [s0 s2] b2 dor
Ab3 [s0 s3 s4] b3 dor
.model dor d_or(rise_delay=5p fall_delay=5p)
Adac [b0 s0 b2 b3 s0n] [pa0 pa1 pa2 pa3 pa4] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
* codebuf-like inverter pairs into the ratio pins
Xq0a vdd 0 pa0 pb0 sinv fins=1
Xq0b vdd 0 pb0 p0  binv fins=2
Xq1a vdd 0 pa1 pb1 sinv fins=1
Xq1b vdd 0 pb1 p1  binv fins=2
Xq2a vdd 0 pa2 pb2 sinv fins=1
Xq2b vdd 0 pb2 p2  binv fins=2
Xq3a vdd 0 pa3 pb3 sinv fins=1
Xq3b vdd 0 pb3 p3  binv fins=2
Xq4a vdd 0 pa4 pb4 sinv fins=1
Xq4b vdd 0 pb4 p4  binv fins=2
* wire loads of the bench's own nets
Cw1 ckb 0 {cwire}
Cw2 ck  0 {cwire}
Cw3 pgq 0 {cwire}
Cw4 lkb 0 {cwire}

.options method=trap
.control
set num_threads=1
* the corner (see the header): the top clock and the maximum step, 2 ps (1 ps on ff's model
* card) and at most a 50th of the period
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
  echo "divider: no corner for the model card (eot $&eot)"
  quit 1
end
if tmx > 1 / (50 * ft)
  let tmx = 1 / (50 * ft)
end
let ttop = ncyc / ft
echo "divider: top clock $&ft Hz, eot $&eot, $&tk C, vdd $&vddc V, step $&tmx"
alterparam fck = $&ft
reset
tran $&tmx $&ttop 0 $&tmx uic
print length(time)
wrdata divider_top.txt v(ck) v(div_r) v(p0) v(p1) v(p2) v(p3) v(p4) i(vdiv) v(vdd)
alterparam fck=3.6e9
reset
* 162 periods at 3.6 GHz
tran 2p 45n 0 2p uic
wrdata divider_low.txt v(ck) v(div_r) v(p0) v(p1) v(p2) v(p3) v(p4) i(vdiv) v(vdd)
print length(time)
rusage totiter time
.endc
.end
