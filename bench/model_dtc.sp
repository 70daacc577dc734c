RUFEL model bench: the transistor ICS-DTC with its precharge generator and bias (characterisation)
* scripts/model.tcl writes the corner's header and cells after this title line and fills the
* fields in at-signs. As on the DTC bench: a DCO-like clock (pulse source, 30 ps edges, 1 kohm
* and 10 fF, two inverters) clocks pg; div_r, a pulse once every nrat clock periods, is retimed
* by a tspc_dff on that clock (the divider's retiming flop), so its rising edge comes with clock
* edge E0; s and df reach pg through inverter pairs (as codebuf), changing after div_r falls, as
* the logic changes them. dtc_out drives the detector's input (2- and 1-fin inverters) and 1 fF.
* Clock period tdco and ratio nrat: the channel's (the model bench: FCW 20 + 1/128, ratio 20).
* The code lines (PWL, 20 ps ramps, written by the script) hold code c1 from the start and step
* to c(j+1) after div_r edge j falls; pg uses the code sampled on the div_r edge before, so
* event 1 (pg's reset code) is the start and event e >= 2 takes code c(e-1).
* Delay of event e: dtc_out's rising crossing of vdd/2 less clock edge E0 (ck's rising crossing
* that raised div_r) less 12 measured clock periods (pg's latency to in_dtc). Prints
* "dtc_point = CODE DELAY_PS" an event, dtc_tdco_ps (the clock period, from ck) and
* dtc_div_ps (E0 to div_r's rise: the divider's retiming flop, which is this tspc_dff).
.param mm=0
.param tdco=@TDCO@ nrat=@NRAT@
.param n0=2
.subckt binv vdd vss i o fins=1
NP o i vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={mm*agauss(0,sigvt,1)}
NN o i vss vss nmos_rvt l=20n nfin={fins} delvtrand={mm*agauss(0,sigvt,1)}
.ends binv
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0 30p 30p {0.5*tdco-30p} {tdco})
Rck cks ckp 1k
Cck ckp 0 10f
Xc1 vdd 0 ckp ckb binv fins=2
Xc2 vdd 0 ckb ck binv fins=6
Cwck2 ckb 0 {cwire}
Vdv dvs 0 pulse(0 {vdd} {(n0+0.5)*tdco} 30p 30p {3*tdco-30p} {nrat*tdco})
Rdv dvs dvp 1k
Cdv dvp 0 10f
Xd1 vdd 0 dvp dv1 binv fins=1
Xd2 vdd 0 dv1 dv2 binv fins=1
Xdr vdd 0 ck dv2 div_r tspc_dff
* the code's bits: PWL sources through 2 kohm and 1 fF and an inverter pair
@CODES@
Rs0 s0p s0r 2k
Rs1 s1p s1r 2k
Rs2 s2p s2r 2k
Rs3 s3p s3r 2k
Rf0 f0p f0r 2k
Rf1 f1p f1r 2k
Rf2 f2p f2r 2k
Rf3 f3p f3r 2k
Cs0 s0r 0 1f
Cs1 s1r 0 1f
Cs2 s2r 0 1f
Cs3 s3r 0 1f
Cf0 f0r 0 1f
Cf1 f1r 0 1f
Cf2 f2r 0 1f
Cf3 f3r 0 1f
Xbs0a vdd 0 s0r s0m binv fins=1
Xbs0b vdd 0 s0m s0 binv fins=2
Xbs1a vdd 0 s1r s1m binv fins=1
Xbs1b vdd 0 s1m s1 binv fins=2
Xbs2a vdd 0 s2r s2m binv fins=1
Xbs2b vdd 0 s2m s2 binv fins=2
Xbs3a vdd 0 s3r s3m binv fins=1
Xbs3b vdd 0 s3m s3 binv fins=2
Xbf0a vdd 0 f0r f0m binv fins=1
Xbf0b vdd 0 f0m df0 binv fins=2
Xbf1a vdd 0 f1r f1m binv fins=1
Xbf1b vdd 0 f1m df1 binv fins=2
Xbf2a vdd 0 f2r f2m binv fins=1
Xbf2b vdd 0 f2m df2 binv fins=2
Xbf3a vdd 0 f3r f3m binv fins=1
Xbf3b vdd 0 f3m df3 binv fins=2
Ven en 0 {vdd}
Rne en enr 1k
Xiref vdd 0 enr vbp iref
Xpg vdd 0 ck div_r s0 s1 s2 s3 df0 df1 df2 df3 pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6
+ th7 th8 th9 th10 th11 th12 th13 th14 xing rst clr pg
Xdtc vdd 0 vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13
+ th14 dtc_out rst clr xing dtc
Xld1 vdd 0 dtc_out lda binv fins=2
Xld2 vdd 0 dtc_out ldb binv fins=1
Cld dtc_out 0 1f
Cw1 ck 0 {cwire}
Cw2 div_r 0 {cwire}
Cw3 pch_e 0 {cwire}
Cw4 pch 0 {cwire}
Cw5 in_dtc 0 {cwire}
Cw6 rst 0 {cwire}
Cw7 clr 0 {cwire}
Cw8 xing 0 {cwire}
Cw9 vbp 0 {cwire}
* 1 Gohm from every node: a TSPC flop's floating node at ff, -40 C (as on the DTC bench).
* Solver (the script's field): klu, the same points as the default sparse solver in 0.82 of
* its CPU time (tt, 2026-12-21), or empty for the default, where KLU finds no operating point.
.option method=trap rshunt=1e9 @SOLVER@
.csparam n0c={n0}
.csparam vddc={vdd}
.csparam tdc={tdco}
.csparam nratc={nrat}
.control
compose codes values @CODELIST@
let vh = vddc/2
let nev = length(codes) + 1
let tstop = (n0c + 1 + nratc*(nev - 1) + 12)*tdc + 1.2e-9
let tmax = @TMAX@
tran $&tmax $&tstop 0 $&tmax
let tend = time[length(time)-1]
if tend < tstop - tdc
  echo "model_dtc: the run stopped at $&tend s of $&tstop s"
  quit 1
end
let tp1 = -1
let tp2 = -1
meas tran tp1 when v(ck)=$&vh rise=5
meas tran tp2 when v(ck)=$&vh rise=45
let tck = (tp2 - tp1)/40
echo "dtc_tdco_ps = $&tck"
let e = 2
while e <= nev
  let tr = (n0c + 1 + nratc*(e-1))*tdc
  let ta = tr - 0.5*tdc
  let tw = tr + 10*tdc
  let tnext = tr + nratc*tdc
  let t0 = -1
  let tx = -1
  meas tran t0 when v(ck)=$&vh rise=1 td=$&ta
  meas tran tx when v(dtc_out)=$&vh rise=1 td=$&tw
  if tx < tw
    echo "model_dtc: event $&e: no DTC edge"
    quit 1
  end
  if tx > tnext
    echo "model_dtc: event $&e: the DTC edge left its cycle"
    quit 1
  end
  let cc = codes[e-2]
  let dd = (tx - t0 - 12*tck)*1e12
  echo "dtc_point = $&cc $&dd"
  if e = 2
    let tdr = -1
    meas tran tdr when v(div_r)=$&vh rise=1 td=$&t0
    let ddr = (tdr - t0)*1e12
    echo "dtc_div_ps = $&ddr"
  end
  let e = e + 1
end
.endc
.end
