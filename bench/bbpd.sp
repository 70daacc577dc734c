* bbpd bench: decision threshold, sign of every decision over -1 ns .. +1 ns, resolution, power
*
* The time offset is dtc_out minus ref_clk, both at the detector's pins, at half the supply,
* positive when the reference edge comes first (the detector must then say late = 1).
* 1. Bisection on the first reference edge of a short run finds the offset at which the
*    decision turns: skew_ps, signed, positive when the decision turns with dtc_out after
*    ref_clk. The loop locks with the DTC edge at this threshold, so skew_ps adds to the time
*    error between ref_clk and dtc_out at the detector; the detector is designed to hold it
*    near zero. The sweep below is placed around the threshold.
* 2. Decision time at 0.1 ps and 0.01 ps from the threshold on both sides gives the
*    regeneration time constant tau_ps and the metastability window left at the retiming
*    edge (half a period later, less 100 ps for the latch and the flop's setup).
* 3. One transient of 23 reference cycles: a warm-up edge, then offsets from the threshold of
*    -1000 +1000 +300 -300 -100 +100 +30 -30 -10 +10 +3 -3 -1 +1 +0.5 -0.5 -0.2 +0.2 +0.1 -0.1
*    -0.05 +0.05 ps (the order repeats and flips the decision). Each cycle's offset is
*    measured at the pins, and late is read just before the next reference edge, where the
*    logic samples it; a level between 20 % and 80 % of the supply counts as wrong.
* Figures:
*   sign_errors          wrong or unresolved decisions with |offset - skew| >= 1 ps
*   sign_errors_fine     the same below 1 ps (0.5, 0.2, 0.1, 0.05 ps)
*   resolution_ps        the least |offset - skew| from which every larger offset was right
*                        (bounded below by the smallest offset tried, 0.05 ps)
*   skew_ps              offset at the pins at which the decision turns (signed, as above)
*   tau_ps, meta_window_log10_ps, power_uw (the detector's own supply, 21 cycles)
*   threshold_found      1 if the two ends of the bisection (-250 and +250 ps at the sources)
*                        gave opposite decisions of the right sign; else 0, and the sweep is
*                        placed around zero offset instead
* A count keeps 99 and the power 999 unless the sweep reached its end.
* Sources: a 250 MHz reference with 20 ps edges through 50 ohm and 4 fF of pad and wire;
* dtc_out from the DTC's own output path: a copy of analog/dtc.sp from its threshold detector's
* first inverter to dtc_out (sizes equal: the two-inverter threshold detector, the NOR latch set
* by xing and cleared by clr, the 3-fin inverter into dtc_out, their wire loads) on a ramp of
* the charge node q at its slope through vdd/2 (128 units of 1.48 uA into 220 fF, 0.86 V/ns, as
* the model bench's detector deck; 0.7 or 1.4 times that moved its threshold by 0.01 ps at
* ss), with clr 100 ps after each event's ramp ends. The detector's threshold depends on the
* shape of dtc_out's edge (its input inverters see the slope): the inverter pair from a 20 ps
* source that drove dtc_out here before put it at -0.53 ps (tt) and -0.26 ps (ss), the DTC's
* own path at -1.44 and -1.70 ps (outside CI, 2026-12-21). xing's load in pg is not copied.
* With this path (signoff sim, 2026-12-22) skew_ps is -1.15 / -1.25 / -1.29 at tt / ss / ff,
* and at the crossings (outside CI) +0.09 (sc_hi), -0.52 (sc_lo), -1.91 (fh_lo), -1.63 (fh_hi).
* Loads:
* ref_clk drives the logic's clock root (an 8-fin inverter and 2 fF of wire), late a flop's
* input (a 2-fin inverter and 0.5 fF). The drivers and loads have their own supply.
* Run by hand (typical process, ngspice's default 27 C): ngspice -b bbpd.sp from this folder,
* with a .spiceinit that loads the kit's BSIM-CMG OSDI. Sign-off supplies models, temperature
* and corner parameters, and drops the model line below.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.include ../analog/bbpd.sp

* timing: first reference edge (centre of its ramp), period, q's high time (the ramp starts
* tq = 0.41 ns before its crossing, so t0 leaves room for the earliest probe edge, 550 ps
* early: the sweep's warm-up 300 ps before a threshold that may lie 250 ps early)
.param t0=1000p tper=4n thi=1.8n
.param qsl=0.86e9 tq={0.5*vdd/qsl} tr={vdd/qsl}
* ob: offset of the first (probe) edge at the sources; sh: the sources' offset at the threshold
.param ob=-250p sh=0
* offsets from the threshold, cycles 1..22
.param o1=-1000p o2=1000p o3=300p o4=-300p o5=-100p o6=100p o7=30p o8=-30p o9=-10p o10=10p o11=3p
.param o12=-3p o13=-1p o14=1p o15=0.5p o16=-0.5p o17=-0.2p o18=0.2p o19=0.1p o20=-0.1p o21=-0.05p o22=0.05p

* supplies ramp up in the first 100 ps: the operating point at zero supply always converges,
* where a full-supply one with these bistable latches fails at some corners (ff, -40 C)
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdrv vdrv 0 pwl(0 0 100p {vdd})

* reference: 20 ps edges through the source impedance
Vref rsrc 0 pulse(0 {vdd} {t0-10p} 20p 20p {tper/2-20p} {tper})
Rref rsrc ref_in {50*rscale}
Cref ref_in 0 {4f*cscale}

* the charge node q: at each offset a ramp at qsl through vdd/2, held thi, back to 0 V in 20 ps
Vq q 0 pwl(0 0
+ {t0+ob-tq} 0 {t0+ob-tq+tr} {vdd} {t0+ob+thi} {vdd} {t0+ob+thi+20p} 0
+ {t0+1*tper+sh+o1-tq} 0 {t0+1*tper+sh+o1-tq+tr} {vdd} {t0+1*tper+sh+o1+thi} {vdd} {t0+1*tper+sh+o1+thi+20p} 0
+ {t0+2*tper+sh+o2-tq} 0 {t0+2*tper+sh+o2-tq+tr} {vdd} {t0+2*tper+sh+o2+thi} {vdd} {t0+2*tper+sh+o2+thi+20p} 0
+ {t0+3*tper+sh+o3-tq} 0 {t0+3*tper+sh+o3-tq+tr} {vdd} {t0+3*tper+sh+o3+thi} {vdd} {t0+3*tper+sh+o3+thi+20p} 0
+ {t0+4*tper+sh+o4-tq} 0 {t0+4*tper+sh+o4-tq+tr} {vdd} {t0+4*tper+sh+o4+thi} {vdd} {t0+4*tper+sh+o4+thi+20p} 0
+ {t0+5*tper+sh+o5-tq} 0 {t0+5*tper+sh+o5-tq+tr} {vdd} {t0+5*tper+sh+o5+thi} {vdd} {t0+5*tper+sh+o5+thi+20p} 0
+ {t0+6*tper+sh+o6-tq} 0 {t0+6*tper+sh+o6-tq+tr} {vdd} {t0+6*tper+sh+o6+thi} {vdd} {t0+6*tper+sh+o6+thi+20p} 0
+ {t0+7*tper+sh+o7-tq} 0 {t0+7*tper+sh+o7-tq+tr} {vdd} {t0+7*tper+sh+o7+thi} {vdd} {t0+7*tper+sh+o7+thi+20p} 0
+ {t0+8*tper+sh+o8-tq} 0 {t0+8*tper+sh+o8-tq+tr} {vdd} {t0+8*tper+sh+o8+thi} {vdd} {t0+8*tper+sh+o8+thi+20p} 0
+ {t0+9*tper+sh+o9-tq} 0 {t0+9*tper+sh+o9-tq+tr} {vdd} {t0+9*tper+sh+o9+thi} {vdd} {t0+9*tper+sh+o9+thi+20p} 0
+ {t0+10*tper+sh+o10-tq} 0 {t0+10*tper+sh+o10-tq+tr} {vdd} {t0+10*tper+sh+o10+thi} {vdd} {t0+10*tper+sh+o10+thi+20p} 0
+ {t0+11*tper+sh+o11-tq} 0 {t0+11*tper+sh+o11-tq+tr} {vdd} {t0+11*tper+sh+o11+thi} {vdd} {t0+11*tper+sh+o11+thi+20p} 0
+ {t0+12*tper+sh+o12-tq} 0 {t0+12*tper+sh+o12-tq+tr} {vdd} {t0+12*tper+sh+o12+thi} {vdd} {t0+12*tper+sh+o12+thi+20p} 0
+ {t0+13*tper+sh+o13-tq} 0 {t0+13*tper+sh+o13-tq+tr} {vdd} {t0+13*tper+sh+o13+thi} {vdd} {t0+13*tper+sh+o13+thi+20p} 0
+ {t0+14*tper+sh+o14-tq} 0 {t0+14*tper+sh+o14-tq+tr} {vdd} {t0+14*tper+sh+o14+thi} {vdd} {t0+14*tper+sh+o14+thi+20p} 0
+ {t0+15*tper+sh+o15-tq} 0 {t0+15*tper+sh+o15-tq+tr} {vdd} {t0+15*tper+sh+o15+thi} {vdd} {t0+15*tper+sh+o15+thi+20p} 0
+ {t0+16*tper+sh+o16-tq} 0 {t0+16*tper+sh+o16-tq+tr} {vdd} {t0+16*tper+sh+o16+thi} {vdd} {t0+16*tper+sh+o16+thi+20p} 0
+ {t0+17*tper+sh+o17-tq} 0 {t0+17*tper+sh+o17-tq+tr} {vdd} {t0+17*tper+sh+o17+thi} {vdd} {t0+17*tper+sh+o17+thi+20p} 0
+ {t0+18*tper+sh+o18-tq} 0 {t0+18*tper+sh+o18-tq+tr} {vdd} {t0+18*tper+sh+o18+thi} {vdd} {t0+18*tper+sh+o18+thi+20p} 0
+ {t0+19*tper+sh+o19-tq} 0 {t0+19*tper+sh+o19-tq+tr} {vdd} {t0+19*tper+sh+o19+thi} {vdd} {t0+19*tper+sh+o19+thi+20p} 0
+ {t0+20*tper+sh+o20-tq} 0 {t0+20*tper+sh+o20-tq+tr} {vdd} {t0+20*tper+sh+o20+thi} {vdd} {t0+20*tper+sh+o20+thi+20p} 0
+ {t0+21*tper+sh+o21-tq} 0 {t0+21*tper+sh+o21-tq+tr} {vdd} {t0+21*tper+sh+o21+thi} {vdd} {t0+21*tper+sh+o21+thi+20p} 0
+ {t0+22*tper+sh+o22-tq} 0 {t0+22*tper+sh+o22-tq+tr} {vdd} {t0+22*tper+sh+o22+thi} {vdd} {t0+22*tper+sh+o22+thi+20p} 0
+ )
* clr clears the output level once at power-up and 100 ps after each event's ramp falls
Vclr clr 0 pwl(0 {vdd} 200p {vdd} 220p 0
+ {t0+ob+thi+100p} 0 {t0+ob+thi+120p} {vdd} {t0+ob+thi+300p} {vdd} {t0+ob+thi+320p} 0
+ {t0+1*tper+sh+o1+thi+100p} 0 {t0+1*tper+sh+o1+thi+120p} {vdd} {t0+1*tper+sh+o1+thi+300p} {vdd} {t0+1*tper+sh+o1+thi+320p} 0
+ {t0+2*tper+sh+o2+thi+100p} 0 {t0+2*tper+sh+o2+thi+120p} {vdd} {t0+2*tper+sh+o2+thi+300p} {vdd} {t0+2*tper+sh+o2+thi+320p} 0
+ {t0+3*tper+sh+o3+thi+100p} 0 {t0+3*tper+sh+o3+thi+120p} {vdd} {t0+3*tper+sh+o3+thi+300p} {vdd} {t0+3*tper+sh+o3+thi+320p} 0
+ {t0+4*tper+sh+o4+thi+100p} 0 {t0+4*tper+sh+o4+thi+120p} {vdd} {t0+4*tper+sh+o4+thi+300p} {vdd} {t0+4*tper+sh+o4+thi+320p} 0
+ {t0+5*tper+sh+o5+thi+100p} 0 {t0+5*tper+sh+o5+thi+120p} {vdd} {t0+5*tper+sh+o5+thi+300p} {vdd} {t0+5*tper+sh+o5+thi+320p} 0
+ {t0+6*tper+sh+o6+thi+100p} 0 {t0+6*tper+sh+o6+thi+120p} {vdd} {t0+6*tper+sh+o6+thi+300p} {vdd} {t0+6*tper+sh+o6+thi+320p} 0
+ {t0+7*tper+sh+o7+thi+100p} 0 {t0+7*tper+sh+o7+thi+120p} {vdd} {t0+7*tper+sh+o7+thi+300p} {vdd} {t0+7*tper+sh+o7+thi+320p} 0
+ {t0+8*tper+sh+o8+thi+100p} 0 {t0+8*tper+sh+o8+thi+120p} {vdd} {t0+8*tper+sh+o8+thi+300p} {vdd} {t0+8*tper+sh+o8+thi+320p} 0
+ {t0+9*tper+sh+o9+thi+100p} 0 {t0+9*tper+sh+o9+thi+120p} {vdd} {t0+9*tper+sh+o9+thi+300p} {vdd} {t0+9*tper+sh+o9+thi+320p} 0
+ {t0+10*tper+sh+o10+thi+100p} 0 {t0+10*tper+sh+o10+thi+120p} {vdd} {t0+10*tper+sh+o10+thi+300p} {vdd} {t0+10*tper+sh+o10+thi+320p} 0
+ {t0+11*tper+sh+o11+thi+100p} 0 {t0+11*tper+sh+o11+thi+120p} {vdd} {t0+11*tper+sh+o11+thi+300p} {vdd} {t0+11*tper+sh+o11+thi+320p} 0
+ {t0+12*tper+sh+o12+thi+100p} 0 {t0+12*tper+sh+o12+thi+120p} {vdd} {t0+12*tper+sh+o12+thi+300p} {vdd} {t0+12*tper+sh+o12+thi+320p} 0
+ {t0+13*tper+sh+o13+thi+100p} 0 {t0+13*tper+sh+o13+thi+120p} {vdd} {t0+13*tper+sh+o13+thi+300p} {vdd} {t0+13*tper+sh+o13+thi+320p} 0
+ {t0+14*tper+sh+o14+thi+100p} 0 {t0+14*tper+sh+o14+thi+120p} {vdd} {t0+14*tper+sh+o14+thi+300p} {vdd} {t0+14*tper+sh+o14+thi+320p} 0
+ {t0+15*tper+sh+o15+thi+100p} 0 {t0+15*tper+sh+o15+thi+120p} {vdd} {t0+15*tper+sh+o15+thi+300p} {vdd} {t0+15*tper+sh+o15+thi+320p} 0
+ {t0+16*tper+sh+o16+thi+100p} 0 {t0+16*tper+sh+o16+thi+120p} {vdd} {t0+16*tper+sh+o16+thi+300p} {vdd} {t0+16*tper+sh+o16+thi+320p} 0
+ {t0+17*tper+sh+o17+thi+100p} 0 {t0+17*tper+sh+o17+thi+120p} {vdd} {t0+17*tper+sh+o17+thi+300p} {vdd} {t0+17*tper+sh+o17+thi+320p} 0
+ {t0+18*tper+sh+o18+thi+100p} 0 {t0+18*tper+sh+o18+thi+120p} {vdd} {t0+18*tper+sh+o18+thi+300p} {vdd} {t0+18*tper+sh+o18+thi+320p} 0
+ {t0+19*tper+sh+o19+thi+100p} 0 {t0+19*tper+sh+o19+thi+120p} {vdd} {t0+19*tper+sh+o19+thi+300p} {vdd} {t0+19*tper+sh+o19+thi+320p} 0
+ {t0+20*tper+sh+o20+thi+100p} 0 {t0+20*tper+sh+o20+thi+120p} {vdd} {t0+20*tper+sh+o20+thi+300p} {vdd} {t0+20*tper+sh+o20+thi+320p} 0
+ {t0+21*tper+sh+o21+thi+100p} 0 {t0+21*tper+sh+o21+thi+120p} {vdd} {t0+21*tper+sh+o21+thi+300p} {vdd} {t0+21*tper+sh+o21+thi+320p} 0
+ {t0+22*tper+sh+o22+thi+100p} 0 {t0+22*tper+sh+o22+thi+120p} {vdd} {t0+22*tper+sh+o22+thi+300p} {vdd} {t0+22*tper+sh+o22+thi+320p} 0
+ )
* copy of the DTC's output path (analog/dtc.sp): threshold detector (first inverter equal fins:
* Vth near vdd/2; the second gives xing), NOR latch set by xing and cleared by clr (ob =
* not(level)), the 3-fin inverter into dtc_out; on the drivers' supply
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

* next stages: the logic's clock root on ref_clk, a flop's input on late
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

.option method=trap
.control
* every vector that outlives a run is made here, before the first run (a vector made after a
* run lives in that run's plot and is gone after the next run); measures make their own
let vh = 0.35
let vs = 0.7
let lo = -250e-12
let hi = 250e-12
let o = 0
let found = 1
let nbis = 0
let thr = 0
let thrpin = 0
let dpin = 0
let tdp1 = 0
let tdp2 = 0
let tdn1 = 0
let tdn2 = 0
let tau = 0
let mlog = 0
let k = 0
let kk = 0
let ts = 0
let rel = 0
let relps = 0
let ok = 0
let nerr = 99
let nfine = 99
let tend = 0
let res = 0
let rels = vector(22)*0
let oks = vector(22)*0
let ta = 0
let tb = 0
let pwr = 999
let j = 0
let allok = 0

* ---- 1. threshold by bisection on the probe edge; first both ends must decide rightly ----
alterparam ob = -250p
reset
tran 0.1p 1.25n 0 1p
meas tran vsup find v(vdd) at=0.3n
let vs = vsup
let vh = vs/2
meas tran lqv find v(xdut.lq) at=1.2n
if lqv > vh
  let found = 0
end
* the sources' skew: offset at the pins less offset at the sources, on this run (dtc_out
* first: at +250 ps its edge can come after the run's end); dtc_out also rises once as the
* supply comes up, before the first clr: its edges are counted from 0.3 ns. The path from q
* to dtc_out is slow at the slow, cold crossing (at -120 ps dtc_out still came 8 ps after
* ref_clk at ss, -40 C, passives +15 %: no threshold found), so the ends are 250 ps out.
meas tran dtp0 trig v(ref_clk) val=$&vh rise=1 targ v(dtc_out) val=$&vh rise=1 td=0.3n
let dpin = dtp0 + 250e-12
alterparam ob = 250p
reset
tran 0.1p 1.25n 0 1p
meas tran lqv find v(xdut.lq) at=1.2n
if lqv < vh
  let found = 0
end
if found > 0
  while nbis < 20
    let o = (lo + hi)/2
    alterparam ob = $&o
    reset
    tran 0.1p 1.25n 0 1p
    meas tran lqv find v(xdut.lq) at=1.2n
    if lqv < vh
      let lo = o
    else
      let hi = o
    end
    let nbis = nbis + 1
  end
  let thr = (lo + hi)/2
else
  let thr = -dpin
  let thrpin = 0
end

* ---- 2. decision time near the threshold: regeneration tau (differential outputs at vdd/2) ----
let o = thr + 0.1e-12
alterparam ob = $&o
reset
tran 0.1p 1.25n 0 1p
let dx = abs(v(xdut.xa) - v(xdut.xb))
meas tran tck when v(ref_clk)=$&vh rise=1
meas tran tdec when dx=$&vh rise=1
let tdp1 = tdec - tck
let o = thr + 0.01e-12
alterparam ob = $&o
reset
tran 0.1p 1.25n 0 1p
let dx = abs(v(xdut.xa) - v(xdut.xb))
meas tran tck when v(ref_clk)=$&vh rise=1
meas tran tdec when dx=$&vh rise=1
let tdp2 = tdec - tck
* the threshold at the pins is read here, 0.01 ps from it: the StrongARM's kickback moves the
* dtc_out edge when the two edges are close (0.15 ps when the pair took dtc_out directly, about
* 0.01 ps through the detector's data-path inverters)
meas tran dtp trig v(ref_clk) val=$&vh rise=1 targ v(dtc_out) val=$&vh rise=1 td=0.3n
if found > 0
  let thrpin = dtp - 0.01e-12
end
let o = thr - 0.1e-12
alterparam ob = $&o
reset
tran 0.1p 1.25n 0 1p
let dx = abs(v(xdut.xa) - v(xdut.xb))
meas tran tck when v(ref_clk)=$&vh rise=1
meas tran tdec when dx=$&vh rise=1
let tdn1 = tdec - tck
let o = thr - 0.01e-12
alterparam ob = $&o
reset
tran 0.1p 1.25n 0 1p
let dx = abs(v(xdut.xa) - v(xdut.xb))
meas tran tck when v(ref_clk)=$&vh rise=1
meas tran tdec when dx=$&vh rise=1
let tdn2 = tdec - tck
let tau = ((tdp2 - tdp1) + (tdn2 - tdn1) + abs((tdp2 - tdp1) - (tdn2 - tdn1)))/2/ln(10)
* window: 0.02 ps (both sides of 0.01 ps) shrunk by exp(-(time left)/tau), time left =
* half a period less 100 ps for the latch and the flop's setup, less the decision time at 0.01 ps
let mlog = log10(0.02) - (2e-9 - 100e-12 - (tdp2 + tdn2 + abs(tdp2 - tdn2))/2)/tau/ln(10)

* ---- 3. the sweep, placed around the threshold ----
alterparam sh = $&thr
let o = thr - 300e-12
alterparam ob = $&o
reset
* ngspice's default charge tolerance (1e-14 C) is above every node charge of the kit, so its
* truncation control never acts and each step is the maximum step. At 1e-18 C it acts: the
* steps shrink where the edges and the regeneration are and grow to 10 ps between them, where
* the detector is idle. Against 1 ps steps throughout (CI run of 3d12bf2, tt / ss / ff): every
* decision the same and right; the offsets at the pins read up to 0.09 ps apart (0.03 ps below
* 10 ps: the bisection's threshold keeps its 1 ps steps, the sweep's edges are read on its own
* points), so resolution_ps reads 0.0524 / 0.0304 / 0.0445 for 0.0522 / 0.0504 / 0.0507, and
* power_uw 0.06 % lower; the whole bench takes a third of the CPU (54 s for 160 s at tt).
option chgtol=1e-18
tran 0.1p 92.9n 0 10p
* the counts start from 0 only if the sweep ran to its end (a failed run keeps 99)
let tend = vecmax(time)
if tend > 92.8e-9
  let nerr = 0
  let nfine = 0
end
let k = 0
while k < 22
  let kk = k + 2
  meas tran tck when v(ref_clk)=$&vh rise=$&kk
  meas tran dtp trig v(ref_clk) val=$&vh rise=$&kk targ v(dtc_out) val=$&vh rise=$&kk td=0.3n
  let ts = tck + 3.8e-9
  meas tran lv find v(late) at=$&ts
  let rel = dtp - thrpin
  let ok = 0
  if rel > 0
    if lv > 0.8*vs
      let ok = 1
    end
  else
    if lv < 0.2*vs
      let ok = 1
    end
  end
  let rels[k] = rel
  let oks[k] = ok
  let relps = rel*1e12
  echo cycle $&kk offset from threshold $&relps ps, late $&lv V, right $&ok
  if ok < 1
    if abs(rel) >= 1e-12
      let nerr = nerr + 1
    else
      let nfine = nfine + 1
    end
  end
  if k = 0
    let ta = tck
  end
  if k = 21
    let tb = tck
  end
  let k = k + 1
end
* resolution: the least |rel| such that every decision at that |rel| or more was right
let res = 1e-9
let k = 0
while k < 22
  let allok = 1
  let j = 0
  while j < 22
    if abs(rels[j]) >= abs(rels[k])
      if oks[j] < 1
        let allok = 0
      end
    end
    let j = j + 1
  end
  if allok > 0
    if abs(rels[k]) < res
      let res = abs(rels[k])
    end
  end
  let k = k + 1
end
meas tran iavg avg i(Vdd) from=$&ta to=$&tb
if tend > 92.8e-9
  let pwr = -iavg*vs*1e6
end

let thrpin = thrpin*1e12
let tau = tau*1e12
let res = res*1e12
echo threshold_found = $&found
echo skew_ps = $&thrpin
echo tau_ps = $&tau
echo meta_window_log10_ps = $&mlog
echo sign_errors = $&nerr
echo sign_errors_fine = $&nfine
echo resolution_ps = $&res
echo power_uw = $&pwr
.endc
.end
