RUFEL model bench: the transistor phase detector's threshold and output delay (characterisation)
* scripts/model.tcl writes the corner's header and cells after this title line. Sources and
* loads as on the detector's bench: the reference with 20 ps edges through 50 ohm and 4 fF of
* pad and wire; dtc_out from the DTC's own output path (below); ref_clk drives the logic's
* clock root (an 8-fin inverter and 2 fF), late a flop's input (a 2-fin inverter and 0.5 fF).
* The offset is dtc_out minus ref_clk at the detector's pins at vdd/2, positive when the
* reference comes first (the detector must say late = 1).
* dtc_out: the detector's threshold depends on the shape of dtc_out's edge, since its input
* inverters see the slope, not only the vdd/2 crossing. An inverter pair from a 20 ps source
* (this deck until 2026-12-21) put the threshold at -0.52 ps (tt) and -0.26 ps (ss), while the
* loop's transistor runs decide late = 1 down to -1.22 and -1.41 ps and its settling runs lock
* at a mean error of -1.83 and -1.69 ps (CI run of commit 3d12bf2); the DTC's own edge, its
* latch's one-fin pull-down into a 3-fin inverter, is slower (11 ps from 20 to 80 % at ss).
* So dtc_out comes here from a copy of the DTC's threshold detector and output level (the
* devices of analog/dtc.sp from its first inverter to dtc_out, sizes equal) on a ramp at the
* charge node's slope: 128 units of 1.48 uA into 220 fF, 0.86 V/ns (0.7 or 1.4 times that moved
* the threshold by 0.01 ps at ss). With this path the threshold is -1.29 ps at tt and -1.55 ps
* at ss, against -1.46 and -1.79 ps with an edge of the loop's own dtc_out replayed into the
* detector (outside CI, 2026-12-21); the rest is xing's load in pg, not copied here.
* 1. Bisection on the ramp's offset ob (13 runs of 1.05 ns, from -120 and +120 ps) on the
*    latch node read at 1.0 ns: the offset at the pins where the decision turns, bbpd_skew_ps.
*    Both ends must decide rightly, else the deck fails.
* 2. One run of two reference cycles, the first 120 ps early, the second 10 ps past the
*    threshold: late's rise after the second falling edge of ref_clk (the retiming flop),
*    bbpd_late_ps.
.param mm=0
.param t0=800p tper=4n thi=1.8n ob=-120p ob2=-120p
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdrv vdrv 0 pwl(0 0 100p {vdd})
Vref rsrc 0 pulse(0 {vdd} {t0-10p} 20p 20p {tper/2-20p} {tper})
Rref rsrc ref_in {50*rscale}
Cref ref_in 0 {4f*cscale}
* the charge node q: a ramp at qsl through vdd/2 at t0+ob (and t0+tper+ob2), back to 0 V
* thi later; clr clears the output level after each event and once at power-up
.param qsl=0.86e9 tq={0.5*vdd/qsl} tr={vdd/qsl}
Vq q 0 pwl(0 0 {t0+ob-tq} 0 {t0+ob-tq+tr} {vdd} {t0+ob+thi} {vdd} {t0+ob+thi+20p} 0
+ {t0+tper+ob2-tq} 0 {t0+tper+ob2-tq+tr} {vdd} {t0+tper+ob2+thi} {vdd} {t0+tper+ob2+thi+20p} 0)
Vclr clr 0 pwl(0 {vdd} 200p {vdd} 220p 0 {t0+ob+thi+100p} 0 {t0+ob+thi+120p} {vdd}
+ {t0+ob+thi+300p} {vdd} {t0+ob+thi+320p} 0)
* copy of analog/dtc.sp, threshold detector and output level (first inverter equal fins: Vth
* near vdd/2; NOR latch set by xing, cleared by clr; ob = not(level); 3-fin inverter to dtc_out)
Ni1p xb q vdrv vdrv pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ni1n xb q 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ni2p xing xb vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Ni2n xing xb 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p1 ob1 xing vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p2 ob ol ob1 vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1n1 ob xing 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl1n2 ob ol 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl2p1 ol1 clr vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl2p2 ol ob ol1 vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl2n1 ol clr 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nl2n2 ol ob 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nobp dtc_out ob vdrv vdrv pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}
Nobn dtc_out ob 0 0 nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}
Cwxb xb 0 {cwire}
Cwxing xing 0 {cwire}
Cwob ob 0 {cwire}
Cwol ol 0 {cwire}
Cwob1 ob1 0 {cwire}
Cwol1 ol1 0 {cwire}
Cdtc dtc_out 0 {cwire}
Xdut vdd 0 ref_in dtc_out ref_clk late bbpd
Nc1n ckr ref_clk 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nc1p ckr ref_clk vdrv vdrv pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Cclk ref_clk 0 {2f*cscale}
Cckr ckr 0 {cwire}
Nl1n lts late 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p lts late vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Clate late 0 {0.5f*cscale}
* the nets' own wire to the logic, as analog/rufel_analog.sp gives them (review R21)
Cwclk ref_clk 0 {cwire}
Cwlate late 0 {cwire}
Clts lts 0 {cwire}
.csparam vddc={vdd}
.option method=trap
.control
let vh = vddc/2
let lo = -120e-12
let hi = 120e-12
let o = 0
let nbis = 0
alterparam ob = -120p
reset
tran 0.1p 1.05n 0 1p
meas tran lqv find v(xdut.lq) at=1.0n
if lqv > vh
  echo "model_bbpd: the ramp 120 ps before the reference did not decide early"
  quit 1
end
alterparam ob = 120p
reset
tran 0.1p 1.05n 0 1p
meas tran lqv find v(xdut.lq) at=1.0n
if lqv < vh
  echo "model_bbpd: the ramp 120 ps after the reference did not decide late"
  quit 1
end
while nbis < 13
  let o = (lo + hi)/2
  alterparam ob = $&o
  reset
  tran 0.1p 1.05n 0 1p
  meas tran lqv find v(xdut.lq) at=1.0n
  if lqv < vh
    let lo = o
  else
    let hi = o
  end
  let nbis = nbis + 1
end
let o = (lo + hi)/2 + 10e-12
alterparam ob = -120p
alterparam ob2 = $&o
reset
tran 0.1p 7.0n 0 1p
* the second event's edges, counted from half a cycle before it (dtc_out also rises once as
* the supply comes up, before the first clr)
let tw = 0.8e-9 + 4e-9 - 0.5e-9
meas tran dtp trig v(ref_clk) val=$&vh rise=1 td=$&tw targ v(dtc_out) val=$&vh rise=1 td=$&tw
let skew = (dtp - 10e-12)*1e12
meas tran tf when v(ref_clk)=$&vh fall=2
meas tran tl when v(late)=$&vh rise=1 td=$&tf
let dl = (tl - tf)*1e12
echo "bbpd_skew_ps = $&skew"
echo "bbpd_late_ps = $&dl"
.endc
.end
