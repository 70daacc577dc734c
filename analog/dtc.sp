* dtc: inverse-constant-slope DTC core of RUFEL (technique: Dartizio et al., "A Low-Spur and
* Low-Jitter Fractional-N Digital PLL Based on an Inverse-Constant-Slope DTC and FCW Subtractive
* Dithering", JSSC 2023, Sections II-B and II-C).
* Ports: vdd vss vbp pch_e pch in_dtc th0..th14 dtc_out rst clr xing
*   vbp      gate bias of the PMOS current sources (from iref)
*   pch_e    level from pg: rises at tap P-s-1; units i with th_i = 1 start charging here
*   pch      level from pg: rises at tap P-s; every other unit starts here
*   in_dtc   level from pg: rises at tap P; CG1 adds (K-1)*M unit currents
*   th0..14  thermometer of the fine code f (th_i = 1 when f > i), steady during the event
*   rst      level from pg: high from the delayed crossing until half a DCO period after the
*            next div_r edge; discharges C
*   clr      pulse from pg at tap 4 of the next div_r cycle; ends the output level
*   xing     the internal crossing (C has passed the inverter threshold), to pg for the reset
*   dtc_out  level for the phase detector: rises at the DTC edge, falls at clr
* Operation: CG0 is M = 16 units; for code = 16*s + f, f units start one DCO period before the
* other 16 - f, so C holds exactly (s + f/16)*Tdco of full CG0 charge at in_dtc, whatever the
* shape of I(V) and C(V). CG1 then adds 112 units (K = 8), and the first inverter trips at
*     Tdtc = tau_th/8 - code*Tdco/128,   tau_th = C*Vth/(16*Iu).
* Each unit is four separate PMOS (one fin, l = 40 nm, for matching and flicker) on their own
* degeneration resistors Ru: with 0.37 uA a device, gm/Id is about 25 /V, gm*Ru about 5, so a
* device's current moves by about 6 % per 15 mV of threshold and the unit of four by about 3 %
* (small-signal estimate).
* CG1 is the same unit scaled by m = 112 (devices, resistors, switch): only the gain rests on
* its match, not the linearity.
* Steering: while a unit's switch is open its current flows through an NMOS (gate g, the same
* net) to vss, so the sources never stop: their gate charge does not kick vbp when they start
* (stopped sources kicked it by 4 mV at CG1's start, about 1.4 % of the current, and the kick
* decays over some 25 ns, so it carried from one code to the next), and x sits near 0 V, the
* charge node's own level at the start of the precharge, so no drain charge is dumped into C.
* Each unit has one switch whose gate falls exactly once an event
* (AOI: not(pch_e*th + pch)), so every unit injects the same switch charge whatever the code;
* with a switch per start signal the f early switches injected f extra charges, a fine step
* about 3 % short. The two pull-down stacks are equal (pch in series with an NMOS held on), so
* pch_e and pch reach the switches with the same delay; a skew d between them would add a
* sawtooth of f*d/128 over each coarse step.
* Every transistor carries delvtrand; every local net carries {cwire}. An instance of m devices
* (CG1 and its gate) draws one threshold for all m in ngspice, so its sigma is sigvt/sqrt(m), that
* of the mean of m independent devices.
.subckt dtc vdd vss vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11
+ th12 th13 th14 dtc_out rst clr xing
.param Cdtc=220f Ru=600k
* the capacitor (ideal) from the charge node q to vss. 220 fF with Iu = 1.48 uA: tau_th/8 is
* about 470 ps at ff (tau_th = 1.37 x 10.94 Tdco at 4 GHz: the precharge stays below Vth) and
* about 610 ps at ss (as measured on a bench of this core: delay from in_dtc at code 0, less
* the gates), which sets the latency and leaves the reset its window at 4 GHz, ratio 16.
Cdtc q vss {Cdtc*cscale}
* ---- CG0: 16 units. Unit i: sources su<i>a..d on Ru, drains on x<i>, one switch (gate g<i>)
* into q, and the steering NMOS to vss on the same gate. g<i> = not(pch_e*th_i + pch): it falls once an event, at pch_e when th_i = 1, else
* at pch. Unit 15 never starts early (th at vss) but keeps its gate, so pch_e and pch each
* see 16 equal gates. ----
* unit 0
Nu0a x0 vbp su0a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu0b x0 vbp su0b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu0c x0 vbp su0c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu0d x0 vbp su0d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru0a vdd su0a {Ru*rscale}
Ru0b vdd su0b {Ru*rscale}
Ru0c vdd su0c {Ru*rscale}
Ru0d vdd su0d {Ru*rscale}
Nsw0 q g0 x0 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst0 x0 g0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne0 g0 pch_e ne0 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt0 ne0 th0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp0 g0 pch np0 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv0 np0 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe0 gp0 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt0 gp0 th0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp0 g0 pch gp0 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su0a su0a vss {cwire}
Cw_su0b su0b vss {cwire}
Cw_su0c su0c vss {cwire}
Cw_su0d su0d vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_ne0 ne0 vss {cwire}
Cw_np0 np0 vss {cwire}
Cw_gp0 gp0 vss {cwire}
* unit 1
Nu1a x1 vbp su1a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu1b x1 vbp su1b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu1c x1 vbp su1c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu1d x1 vbp su1d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru1a vdd su1a {Ru*rscale}
Ru1b vdd su1b {Ru*rscale}
Ru1c vdd su1c {Ru*rscale}
Ru1d vdd su1d {Ru*rscale}
Nsw1 q g1 x1 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst1 x1 g1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne1 g1 pch_e ne1 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt1 ne1 th1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp1 g1 pch np1 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv1 np1 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe1 gp1 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt1 gp1 th1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp1 g1 pch gp1 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su1a su1a vss {cwire}
Cw_su1b su1b vss {cwire}
Cw_su1c su1c vss {cwire}
Cw_su1d su1d vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_ne1 ne1 vss {cwire}
Cw_np1 np1 vss {cwire}
Cw_gp1 gp1 vss {cwire}
* unit 2
Nu2a x2 vbp su2a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu2b x2 vbp su2b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu2c x2 vbp su2c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu2d x2 vbp su2d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru2a vdd su2a {Ru*rscale}
Ru2b vdd su2b {Ru*rscale}
Ru2c vdd su2c {Ru*rscale}
Ru2d vdd su2d {Ru*rscale}
Nsw2 q g2 x2 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst2 x2 g2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne2 g2 pch_e ne2 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt2 ne2 th2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp2 g2 pch np2 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv2 np2 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe2 gp2 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt2 gp2 th2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp2 g2 pch gp2 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su2a su2a vss {cwire}
Cw_su2b su2b vss {cwire}
Cw_su2c su2c vss {cwire}
Cw_su2d su2d vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_ne2 ne2 vss {cwire}
Cw_np2 np2 vss {cwire}
Cw_gp2 gp2 vss {cwire}
* unit 3
Nu3a x3 vbp su3a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu3b x3 vbp su3b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu3c x3 vbp su3c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu3d x3 vbp su3d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru3a vdd su3a {Ru*rscale}
Ru3b vdd su3b {Ru*rscale}
Ru3c vdd su3c {Ru*rscale}
Ru3d vdd su3d {Ru*rscale}
Nsw3 q g3 x3 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst3 x3 g3 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne3 g3 pch_e ne3 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt3 ne3 th3 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp3 g3 pch np3 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv3 np3 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe3 gp3 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt3 gp3 th3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp3 g3 pch gp3 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su3a su3a vss {cwire}
Cw_su3b su3b vss {cwire}
Cw_su3c su3c vss {cwire}
Cw_su3d su3d vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_ne3 ne3 vss {cwire}
Cw_np3 np3 vss {cwire}
Cw_gp3 gp3 vss {cwire}
* unit 4
Nu4a x4 vbp su4a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu4b x4 vbp su4b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu4c x4 vbp su4c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu4d x4 vbp su4d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru4a vdd su4a {Ru*rscale}
Ru4b vdd su4b {Ru*rscale}
Ru4c vdd su4c {Ru*rscale}
Ru4d vdd su4d {Ru*rscale}
Nsw4 q g4 x4 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst4 x4 g4 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne4 g4 pch_e ne4 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt4 ne4 th4 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp4 g4 pch np4 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv4 np4 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe4 gp4 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt4 gp4 th4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp4 g4 pch gp4 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su4a su4a vss {cwire}
Cw_su4b su4b vss {cwire}
Cw_su4c su4c vss {cwire}
Cw_su4d su4d vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_ne4 ne4 vss {cwire}
Cw_np4 np4 vss {cwire}
Cw_gp4 gp4 vss {cwire}
* unit 5
Nu5a x5 vbp su5a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu5b x5 vbp su5b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu5c x5 vbp su5c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu5d x5 vbp su5d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru5a vdd su5a {Ru*rscale}
Ru5b vdd su5b {Ru*rscale}
Ru5c vdd su5c {Ru*rscale}
Ru5d vdd su5d {Ru*rscale}
Nsw5 q g5 x5 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst5 x5 g5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne5 g5 pch_e ne5 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt5 ne5 th5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp5 g5 pch np5 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv5 np5 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe5 gp5 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt5 gp5 th5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp5 g5 pch gp5 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su5a su5a vss {cwire}
Cw_su5b su5b vss {cwire}
Cw_su5c su5c vss {cwire}
Cw_su5d su5d vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_ne5 ne5 vss {cwire}
Cw_np5 np5 vss {cwire}
Cw_gp5 gp5 vss {cwire}
* unit 6
Nu6a x6 vbp su6a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu6b x6 vbp su6b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu6c x6 vbp su6c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu6d x6 vbp su6d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru6a vdd su6a {Ru*rscale}
Ru6b vdd su6b {Ru*rscale}
Ru6c vdd su6c {Ru*rscale}
Ru6d vdd su6d {Ru*rscale}
Nsw6 q g6 x6 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst6 x6 g6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne6 g6 pch_e ne6 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt6 ne6 th6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp6 g6 pch np6 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv6 np6 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe6 gp6 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt6 gp6 th6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp6 g6 pch gp6 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su6a su6a vss {cwire}
Cw_su6b su6b vss {cwire}
Cw_su6c su6c vss {cwire}
Cw_su6d su6d vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_g6 g6 vss {cwire}
Cw_ne6 ne6 vss {cwire}
Cw_np6 np6 vss {cwire}
Cw_gp6 gp6 vss {cwire}
* unit 7
Nu7a x7 vbp su7a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu7b x7 vbp su7b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu7c x7 vbp su7c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu7d x7 vbp su7d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru7a vdd su7a {Ru*rscale}
Ru7b vdd su7b {Ru*rscale}
Ru7c vdd su7c {Ru*rscale}
Ru7d vdd su7d {Ru*rscale}
Nsw7 q g7 x7 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst7 x7 g7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne7 g7 pch_e ne7 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt7 ne7 th7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp7 g7 pch np7 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv7 np7 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe7 gp7 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt7 gp7 th7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp7 g7 pch gp7 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su7a su7a vss {cwire}
Cw_su7b su7b vss {cwire}
Cw_su7c su7c vss {cwire}
Cw_su7d su7d vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_g7 g7 vss {cwire}
Cw_ne7 ne7 vss {cwire}
Cw_np7 np7 vss {cwire}
Cw_gp7 gp7 vss {cwire}
* unit 8
Nu8a x8 vbp su8a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu8b x8 vbp su8b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu8c x8 vbp su8c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu8d x8 vbp su8d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru8a vdd su8a {Ru*rscale}
Ru8b vdd su8b {Ru*rscale}
Ru8c vdd su8c {Ru*rscale}
Ru8d vdd su8d {Ru*rscale}
Nsw8 q g8 x8 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst8 x8 g8 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne8 g8 pch_e ne8 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt8 ne8 th8 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp8 g8 pch np8 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv8 np8 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe8 gp8 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt8 gp8 th8 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp8 g8 pch gp8 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su8a su8a vss {cwire}
Cw_su8b su8b vss {cwire}
Cw_su8c su8c vss {cwire}
Cw_su8d su8d vss {cwire}
Cw_x8 x8 vss {cwire}
Cw_g8 g8 vss {cwire}
Cw_ne8 ne8 vss {cwire}
Cw_np8 np8 vss {cwire}
Cw_gp8 gp8 vss {cwire}
* unit 9
Nu9a x9 vbp su9a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu9b x9 vbp su9b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu9c x9 vbp su9c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu9d x9 vbp su9d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru9a vdd su9a {Ru*rscale}
Ru9b vdd su9b {Ru*rscale}
Ru9c vdd su9c {Ru*rscale}
Ru9d vdd su9d {Ru*rscale}
Nsw9 q g9 x9 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst9 x9 g9 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne9 g9 pch_e ne9 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt9 ne9 th9 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp9 g9 pch np9 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv9 np9 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe9 gp9 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt9 gp9 th9 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp9 g9 pch gp9 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su9a su9a vss {cwire}
Cw_su9b su9b vss {cwire}
Cw_su9c su9c vss {cwire}
Cw_su9d su9d vss {cwire}
Cw_x9 x9 vss {cwire}
Cw_g9 g9 vss {cwire}
Cw_ne9 ne9 vss {cwire}
Cw_np9 np9 vss {cwire}
Cw_gp9 gp9 vss {cwire}
* unit 10
Nu10a x10 vbp su10a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu10b x10 vbp su10b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu10c x10 vbp su10c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu10d x10 vbp su10d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru10a vdd su10a {Ru*rscale}
Ru10b vdd su10b {Ru*rscale}
Ru10c vdd su10c {Ru*rscale}
Ru10d vdd su10d {Ru*rscale}
Nsw10 q g10 x10 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst10 x10 g10 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne10 g10 pch_e ne10 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt10 ne10 th10 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp10 g10 pch np10 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv10 np10 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe10 gp10 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt10 gp10 th10 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp10 g10 pch gp10 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su10a su10a vss {cwire}
Cw_su10b su10b vss {cwire}
Cw_su10c su10c vss {cwire}
Cw_su10d su10d vss {cwire}
Cw_x10 x10 vss {cwire}
Cw_g10 g10 vss {cwire}
Cw_ne10 ne10 vss {cwire}
Cw_np10 np10 vss {cwire}
Cw_gp10 gp10 vss {cwire}
* unit 11
Nu11a x11 vbp su11a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu11b x11 vbp su11b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu11c x11 vbp su11c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu11d x11 vbp su11d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru11a vdd su11a {Ru*rscale}
Ru11b vdd su11b {Ru*rscale}
Ru11c vdd su11c {Ru*rscale}
Ru11d vdd su11d {Ru*rscale}
Nsw11 q g11 x11 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst11 x11 g11 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne11 g11 pch_e ne11 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt11 ne11 th11 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp11 g11 pch np11 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv11 np11 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe11 gp11 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt11 gp11 th11 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp11 g11 pch gp11 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su11a su11a vss {cwire}
Cw_su11b su11b vss {cwire}
Cw_su11c su11c vss {cwire}
Cw_su11d su11d vss {cwire}
Cw_x11 x11 vss {cwire}
Cw_g11 g11 vss {cwire}
Cw_ne11 ne11 vss {cwire}
Cw_np11 np11 vss {cwire}
Cw_gp11 gp11 vss {cwire}
* unit 12
Nu12a x12 vbp su12a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu12b x12 vbp su12b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu12c x12 vbp su12c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu12d x12 vbp su12d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru12a vdd su12a {Ru*rscale}
Ru12b vdd su12b {Ru*rscale}
Ru12c vdd su12c {Ru*rscale}
Ru12d vdd su12d {Ru*rscale}
Nsw12 q g12 x12 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst12 x12 g12 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne12 g12 pch_e ne12 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt12 ne12 th12 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp12 g12 pch np12 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv12 np12 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe12 gp12 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt12 gp12 th12 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp12 g12 pch gp12 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su12a su12a vss {cwire}
Cw_su12b su12b vss {cwire}
Cw_su12c su12c vss {cwire}
Cw_su12d su12d vss {cwire}
Cw_x12 x12 vss {cwire}
Cw_g12 g12 vss {cwire}
Cw_ne12 ne12 vss {cwire}
Cw_np12 np12 vss {cwire}
Cw_gp12 gp12 vss {cwire}
* unit 13
Nu13a x13 vbp su13a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu13b x13 vbp su13b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu13c x13 vbp su13c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu13d x13 vbp su13d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru13a vdd su13a {Ru*rscale}
Ru13b vdd su13b {Ru*rscale}
Ru13c vdd su13c {Ru*rscale}
Ru13d vdd su13d {Ru*rscale}
Nsw13 q g13 x13 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst13 x13 g13 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne13 g13 pch_e ne13 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt13 ne13 th13 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp13 g13 pch np13 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv13 np13 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe13 gp13 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt13 gp13 th13 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp13 g13 pch gp13 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su13a su13a vss {cwire}
Cw_su13b su13b vss {cwire}
Cw_su13c su13c vss {cwire}
Cw_su13d su13d vss {cwire}
Cw_x13 x13 vss {cwire}
Cw_g13 g13 vss {cwire}
Cw_ne13 ne13 vss {cwire}
Cw_np13 np13 vss {cwire}
Cw_gp13 gp13 vss {cwire}
* unit 14
Nu14a x14 vbp su14a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu14b x14 vbp su14b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu14c x14 vbp su14c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu14d x14 vbp su14d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru14a vdd su14a {Ru*rscale}
Ru14b vdd su14b {Ru*rscale}
Ru14c vdd su14c {Ru*rscale}
Ru14d vdd su14d {Ru*rscale}
Nsw14 q g14 x14 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst14 x14 g14 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne14 g14 pch_e ne14 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt14 ne14 th14 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp14 g14 pch np14 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv14 np14 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe14 gp14 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt14 gp14 th14 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp14 g14 pch gp14 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su14a su14a vss {cwire}
Cw_su14b su14b vss {cwire}
Cw_su14c su14c vss {cwire}
Cw_su14d su14d vss {cwire}
Cw_x14 x14 vss {cwire}
Cw_g14 g14 vss {cwire}
Cw_ne14 ne14 vss {cwire}
Cw_np14 np14 vss {cwire}
Cw_gp14 gp14 vss {cwire}
* unit 15
Nu15a x15 vbp su15a vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu15b x15 vbp su15b vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu15c x15 vbp su15c vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nu15d x15 vbp su15d vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ru15a vdd su15a {Ru*rscale}
Ru15b vdd su15b {Ru*rscale}
Ru15c vdd su15c {Ru*rscale}
Ru15d vdd su15d {Ru*rscale}
Nsw15 q g15 x15 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nst15 x15 g15 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngne15 g15 pch_e ne15 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnt15 ne15 vss vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnp15 g15 pch np15 vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngnv15 np15 vdd vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpe15 gp15 pch_e vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpt15 gp15 vss vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ngpp15 g15 pch gp15 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw_su15a su15a vss {cwire}
Cw_su15b su15b vss {cwire}
Cw_su15c su15c vss {cwire}
Cw_su15d su15d vss {cwire}
Cw_x15 x15 vss {cwire}
Cw_g15 g15 vss {cwire}
Cw_ne15 ne15 vss {cwire}
Cw_np15 np15 vss {cwire}
Cw_gp15 gp15 vss {cwire}
* ---- CG1: the unit scaled by m = 112 = (K-1)*M, with its own switch, steering NMOS and NAND(in_dtc, vdd)
* (the NAND scaled by 8, enough for the switch's 112 fins of gate) ----
Nc1a x1g vbp sc1a vdd pmos_rvt l=40n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Nc1b x1g vbp sc1b vdd pmos_rvt l=40n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Nc1c x1g vbp sc1c vdd pmos_rvt l=40n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Nc1d x1g vbp sc1d vdd pmos_rvt l=40n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Rc1a vdd sc1a {Ru*rscale/112}
Rc1b vdd sc1b {Ru*rscale/112}
Rc1c vdd sc1c {Ru*rscale/112}
Rc1d vdd sc1d {Ru*rscale/112}
Nsc1 q gc1 x1g vdd pmos_rvt l=20n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Nstc1 x1g gc1 vss vss nmos_rvt l=20n nfin=1 m=112 delvtrand={mm*agauss(0,sigvt/sqrt(112),1)}
Ngcp gc1 in_dtc vdd vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt/sqrt(8),1)}
Ngcq gc1 vdd vdd vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt/sqrt(8),1)}
Ngcn gc1 in_dtc nc1 vss nmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt/sqrt(8),1)}
Ngcm nc1 vdd vss vss nmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt/sqrt(8),1)}
* ---- reset: rst buffered by two inverters into a wide NMOS (96 low-Vt fins: about 70 ohm at ss,
* 20 ps with C) that empties C to well under 0.1 mV between the delayed crossing and the
* next div_r: at 4 GHz, ss, ratio 16, code 0 that window is about 0.3 ns ----
Nr1p rb rst vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nr1n rb rst vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nr2p rg rb vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nr2n rg rb vss vss nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nrst q rg vss vss nmos_lvt l=20n nfin=96 delvtrand={mm*agauss(0,sigvt,1)}
* ---- threshold detector: first inverter (equal fins: Vth near vdd/2) sees the constant slope
* of C; the second gives the crossing xing (rising) ----
Ni1p xb q vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ni1n xb q vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ni2p xing xb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Ni2n xing xb vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* ---- output level: NOR latch set by xing, cleared by clr; ob = not(level), two inverters
* to dtc_out (drives the phase detector's input pair) ----
Nl1p1 ob1 xing vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p2 ob ol ob1 vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1n1 ob xing vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl1n2 ob ol vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl2p1 ol1 clr vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl2p2 ol ob ol1 vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl2n1 ol clr vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl2n2 ol ob vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nobp dtc_out ob vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}
Nobn dtc_out ob vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}
* wire loads of the local nets
Cw_q q vss {cwire}
Cw_x1g x1g vss {cwire}
Cw_sc1a sc1a vss {cwire}
Cw_sc1b sc1b vss {cwire}
Cw_sc1c sc1c vss {cwire}
Cw_sc1d sc1d vss {cwire}
Cw_gc1 gc1 vss {cwire}
Cw_nc1 nc1 vss {cwire}
Cw_rb rb vss {cwire}
Cw_rg rg vss {cwire}
Cw_xb xb vss {cwire}
Cw_ob1 ob1 vss {cwire}
Cw_ob ob vss {cwire}
Cw_ol1 ol1 vss {cwire}
Cw_ol ol vss {cwire}
.ends dtc
