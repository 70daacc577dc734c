RUFEL model bench: the transistor phase detector's threshold and output delay (characterisation)
* scripts/model.tcl writes the corner's header and cells after this title line. Sources and
* loads as on the detector's bench: the reference with 20 ps edges through 50 ohm and 4 fF of
* pad and wire; dtc_out from a level source through an inverter pair like the DTC's output
* stage; ref_clk drives the logic's clock root (an 8-fin inverter and 2 fF), late a flop's
* input (a 2-fin inverter and 0.5 fF). The offset is dtc_out minus ref_clk at the detector's
* pins at vdd/2, positive when the reference comes first (the detector must say late = 1).
* 1. Bisection on the sources' offset ob (12 runs of 0.65 ns, from -50 and +50 ps) on the
*    latch node read at 0.6 ns: the offset at the pins where the decision turns, bbpd_skew_ps.
*    Both ends must decide rightly, else the deck fails.
* 2. One run of two reference cycles, the first 50 ps early, the second 10 ps past the
*    threshold: late's rise after the second falling edge of ref_clk (the retiming flop),
*    bbpd_late_ps.
.param mm=0
.param t0=400p tper=4n thi=1.8n ob=-50p ob2=-50p
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdrv vdrv 0 pwl(0 0 100p {vdd})
Vref rsrc 0 pulse(0 {vdd} {t0-10p} 20p 20p {tper/2-20p} {tper})
Rref rsrc ref_in {50*rscale}
Cref ref_in 0 {4f*cscale}
Vdtc dsrc 0 pwl(0 0 {t0+ob-10p} 0 {t0+ob+10p} {vdd} {t0+ob+thi-10p} {vdd} {t0+ob+thi+10p} 0
+ {t0+tper+ob2-10p} 0 {t0+tper+ob2+10p} {vdd} {t0+tper+ob2+thi-10p} {vdd} {t0+tper+ob2+thi+10p} 0)
Nd1n d1 dsrc 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd1p d1 dsrc vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2n dtc_out d1 0 0 nmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Nd2p dtc_out d1 vdrv vdrv pmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Cd1 d1 0 {cwire}
Cdtc dtc_out 0 {cwire}
Xdut vdd 0 ref_in dtc_out ref_clk late bbpd
Nc1n ckr ref_clk 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nc1p ckr ref_clk vdrv vdrv pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Cclk ref_clk 0 {2f*cscale}
Cckr ckr 0 {cwire}
Nl1n lts late 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p lts late vdrv vdrv pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Clate late 0 {0.5f*cscale}
Clts lts 0 {cwire}
.csparam vddc={vdd}
.option method=trap
.control
let vh = vddc/2
let lo = -50e-12
let hi = 50e-12
let o = 0
let nbis = 0
alterparam ob = -50p
reset
tran 0.1p 0.65n 0 1p
meas tran lqv find v(xdut.lq) at=0.6n
if lqv > vh
  echo "model_bbpd: dtc_out 50 ps before the reference did not decide early"
  quit 1
end
alterparam ob = 50p
reset
tran 0.1p 0.65n 0 1p
meas tran lqv find v(xdut.lq) at=0.6n
if lqv < vh
  echo "model_bbpd: dtc_out 50 ps after the reference did not decide late"
  quit 1
end
while nbis < 12
  let o = (lo + hi)/2
  alterparam ob = $&o
  reset
  tran 0.1p 0.65n 0 1p
  meas tran lqv find v(xdut.lq) at=0.6n
  if lqv < vh
    let lo = o
  else
    let hi = o
  end
  let nbis = nbis + 1
end
let o = (lo + hi)/2 + 10e-12
alterparam ob = -50p
alterparam ob2 = $&o
reset
tran 0.1p 6.6n 0 1p
meas tran dtp trig v(ref_clk) val=$&vh rise=2 targ v(dtc_out) val=$&vh rise=2
let skew = (dtp - 10e-12)*1e12
meas tran tf when v(ref_clk)=$&vh fall=2
meas tran tl when v(late)=$&vh rise=1 td=$&tf
let dl = (tl - tf)*1e12
echo "bbpd_skew_ps = $&skew"
echo "bbpd_late_ps = $&dl"
.endc
.end
