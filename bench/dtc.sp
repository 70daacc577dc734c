RUFEL DTC bench: ICS-DTC with its precharge generator and current reference at 4 and 6 GHz
* The DTC, pg and iref (transistors) run as in the loop: a DCO-like clock (a pulse source with
* 30 ps edges and 1 kohm, through two inverters) clocks pg; div_r is a pulse once every N clock periods
* (N = 16 at 4 GHz, 24 at 6 GHz: the ratios of a 250 MHz reference), retimed by a tspc_dff on
* the same clock so that its rising edge is one clock edge, as the divider's retiming flop makes
* it; s and df reach pg through inverter pairs (as codebuf) and change after the falling edge of
* div_r, as the logic changes them. dtc_out is loaded by the phase detector's input (4 fins of
* gate, as the StrongARM's input device, and a 1-fin inverter) and 1 fF of wire.
* Codes: event e takes code c(e), sampled on div_r edge e-1 (pg's pipeline); events 1 and 2
* are the start (code 88) and are not judged: event 1 makes no DTC edge (pg holds no code yet),
* and event 2, the DTC's first charge from the operating point, reads 0.2 ps short of the same
* code in a later event (codes 88 and 175, tt), so it can't be judged either.
*   full = 0 (sign-off): at 4 GHz events 3..11 take codes 0 175 15 16 88 160 112 47 48 (both
*            ends, coarse-step edges, large jumps); at 6 GHz events 3..5 take 0 88 175.
*   full = 1: at 4 GHz events 3..178 take every code 0..175 once, in the order 97*(e-3) mod 176
*            (large jumps, so that a memory of the last code would show); at 6 GHz events 3..46
*            take codes 4*(17*(e-3) mod 44) and event 47 code 175. This costs about 18 s of CPU
*            a simulated ns at tt (890 BSIM-CMG devices, 2.5 ps steps, 8 to 11 processes on
*            8 cores): some 4.5 hours a corner.
*            Full sweep: sed 's/^.param full=0/.param full=1/' bench/dtc.sp > bench/dtc_full.sp,
*            then signoff sim signoff/rufel.toml with that deck, or ngspice -b in bench/.
* Delay of an event: dtc_out's rising crossing of vdd/2 minus the clock edge that raised div_r,
* less 12 clock periods (pg's latency to in_dtc). Figures:
*   range_ps      delay(code 0) - delay(code 175) at 4 GHz (row dtc_range)
*   step_ps       least-squares step per code at 4 GHz, as a positive number (Tdco/128 = 1.953)
*   sign_ok       1 when the fitted delay falls as the code rises and delay(0) > delay(175)
*   level_ok      1 when every dtc_out level rises in its own cycle and falls 3 to 6 clock
*                 periods after the next div_r (tap 4), at both clocks
*   latency_ns    div_r's clock edge to dtc_out at code 0, 4 GHz
*   step6_ps      the same step at 6 GHz (Tdco/128 = 1.302; the 6 GHz clock is 1/166.667 ps)
*   pg_power_mw, dtc_power_mw, iref_power_mw   at 6 GHz (pg's budget is 0.4 mW there)
* The deck writes dtc_4g.txt and dtc_6g.txt (code, delay in ps); "tclsh scripts/inl.tcl
* dtc_4g.txt:NAME" prints the peak-to-peak residual after the least-squares gain and offset
* (as after the loop's gain calibration) over the codes run: the INL with full = 1, a sample of
* it with full = 0.
* A check that can't run fails: a run that stops short, a missing crossing, or a crossing
* outside its cycle voids the figures (none is printed) and the deck exits with status 1.
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/tspc_dff.sp
.include ../analog/iref.sp
.include ../analog/dtc.sp
.include ../analog/pg.sp

* clock period, ratio and code sequence of the run (the control section sets the 6 GHz run)
.param tdco=250p nrat=16 seq=4
.param full=0
* first div_r source edge: mid-period after clock edge n0, so the retimed div_r rises at clock
* edge n0+1 and falls at edge n0+4; the codes finish changing one period after that falling
* edge (as the logic changes them, on its clock after the falling edge of div_r)
.param n0=2
.param tev={nrat*tdco}
.param tch0={(n0+5)*tdco}
.func md(a,b) {a - b*floor(a/b)}
.func kk(t) {floor((t - tch0)/tev)}
* (ngspice takes no function call inside a conditional of a .func: the steps u() select)
.func cfour(e) {u(2.5-e)*88 + u(e-2.5)*md(97*(e-3), 176)}
.func csix(e) {u(2.5-e)*88 + u(e-2.5)*u(46.5-e)*4*md(17*(e-3), 44) + u(e-46.5)*175}
.func win(e,k) {u(e-k+0.5) - u(e-k-0.5)}
.func cfoursub(e) {u(2.5-e)*88 + 175*win(e,4) + 15*win(e,5) + 16*win(e,6) + 88*win(e,7)
+ + 160*win(e,8) + 112*win(e,9) + 47*win(e,10) + 48*win(e,11)}
.func csixsub(e) {u(2.5-e)*88 + 88*win(e,4) + 175*win(e,5)}
.func cod(e) {u(5-seq)*(full*cfour(e) + (1-full)*cfoursub(e))
+ + u(seq-5)*(full*csix(e) + (1-full)*csixsub(e))}
* the code of the current index, the next index's code, and the ramp between them (0 to 1 in
* the last 20 ps of each index; a step would leave the solver no breakpoint), each as a node
* voltage: the bit sources below read them, so that each code is reckoned once a time point
* and not once for every bit and every use (six copies of cod() in each of eight sources cost
* an eighth of the CPU: 263 s against 231 s for the same 11.4 ns at 6 GHz, tt); +0.5 keeps floor() from a rounding below a whole code. The codes are
* read as ratios to cone (1 V): the operating point's source stepping scales every B source by
* the same factor, and a code node read alone would then cross codes on the way (bits jumping),
* which failed the operating point at ss; the ratio is the code from a factor of 0.001 up
* (below it the bit sources are under 0.7 mV), and exactly the code in the transient
.param trb=20p
.func ramp(t) {min(max((t - tch0)/tev - kk(t) - 1 + trb/tev, 0), trb/tev)*tev/trb}
.func bit(c,b) {md(floor((c + 0.5)/pow(2,b)), 2)}
.func bt(b) {bit(v(ccur)/max(v(cone), 1e-3), b)
+ + (bit(v(cnxt)/max(v(cone), 1e-3), b) - bit(v(ccur)/max(v(cone), 1e-3), b))*v(crmp)}
Bcc ccur 0 V = cod(kk(time)+3)
Bcn cnxt 0 V = cod(kk(time)+4)
Bco cone 0 V = 1
Brm crmp 0 V = ramp(time)

.subckt binv vdd vss i o fins=1
NP o i vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={mm*agauss(0,sigvt,1)}
NN o i vss vss nmos_rvt l=20n nfin={fins} delvtrand={mm*agauss(0,sigvt,1)}
.ends binv

* supplies: pg, dtc and iref each on their own source, for their power
Vdd   vdd   0 {vdd}
Vpg   vpg   0 {vdd}
Vdtc  vdtc  0 {vdd}
Viref viref 0 {vdd}

* DCO-like clock: rising edges at n*tdco (source, 30 ps edges, 1 kohm and 10 fF), two inverters
* (the second as a DCO tap buffer). Without the source impedance, or with 15 ps edges, the first
* inverter's output stops the run at ff, -40 C (step too small); the clock's edges are the
* inverters' own either way.
Vck cks 0 pulse(0 {vdd} 0 30p 30p {0.5*tdco-30p} {tdco})
Rck cks ckp 1k
Cck ckp 0 10f
Xc1 vdd 0 ckp ckb binv fins=2
Xc2 vdd 0 ckb ck binv fins=6
Cwck2 ckb 0 {cwire}

* div_r: source high for 3 periods once every nrat, changing mid-period; two inverters; a
* tspc_dff on the clock retimes it (the divider's own retiming flop)
Vdv dvs 0 pulse(0 {vdd} {(n0+0.5)*tdco} 30p 30p {3*tdco-30p} {nrat*tdco})
Rdv dvs dvp 1k
Cdv dvp 0 10f
Xd1 vdd 0 dvp dv1 binv fins=1
Xd2 vdd 0 dv1 dv2 binv fins=1
Xdr vdd 0 ck dv2 div_r tspc_dff

* s and df: the code of the current index, bit by bit, with 20 ps ramps, through 2 kohm and
* 1 fF and an inverter pair (as codebuf)
Bs0 s0p 0 V = {vdd}*bt(4)
Bs1 s1p 0 V = {vdd}*bt(5)
Bs2 s2p 0 V = {vdd}*bt(6)
Bs3 s3p 0 V = {vdd}*bt(7)
Bf0 f0p 0 V = {vdd}*bt(0)
Bf1 f1p 0 V = {vdd}*bt(1)
Bf2 f2p 0 V = {vdd}*bt(2)
Bf3 f3p 0 V = {vdd}*bt(3)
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

* the blocks
Ven en 0 {vdd}
Rne en enr 1k
Xiref viref 0 enr vbp iref
Xpg vpg 0 ck div_r s0 s1 s2 s3 df0 df1 df2 df3 pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6
+ th7 th8 th9 th10 th11 th12 th13 th14 xing rst clr pg
Xdtc vdtc 0 vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13
+ th14 dtc_out rst clr xing dtc

* dtc_out's next stage: the phase detector's input (4 fins of gate, here as an inverter of
* two and two fins) and its 1-fin inverter
Xld1 vdd 0 dtc_out lda binv fins=2
Xld2 vdd 0 dtc_out ldb binv fins=1
Cld dtc_out 0 1f
* wires between the blocks
Cw1 ck 0 {cwire}
Cw2 div_r 0 {cwire}
Cw3 pch_e 0 {cwire}
Cw4 pch 0 {cwire}
Cw5 in_dtc 0 {cwire}
Cw6 rst 0 {cwire}
Cw7 clr 0 {cwire}
Cw8 xing 0 {cwire}
Cw9 vbp 0 {cwire}

* rshunt: 1 Gohm from every node to ground. At ff, -40 C, a TSPC flop whose clock is high at the
* operating point leaves its first-stage node held by nothing but leakage, and the operating
* point fails; 1 Gohm holds it (0.7 nA at most, against 24 uA into the DTC's capacitor).
* CPU (the CI budget). Where it goes (ngspice rusage, tt, 2026-12-21): 20837 time points at
* 4 GHz and 10847 at 6 GHz, of which about 18600 and 9270 are the 2.5 ps grid, the rest the short
* steps after each source corner (a breakpoint); 3.4 to 3.5 Newton iterations a point; 88 % of
* the CPU in evaluating the devices, 8 % in the default sparse solver, 2 % in truncation.
* Taken: KLU (the same time points; factor and solve 43 s in place of 103 s at tt) and vntol
* 0.1 mV for 1 uV (a node near 0 V converges at 0.1 mV, one at vdd at 0.7 mV by reltol; 4 %
* fewer iterations). Against the deck without them (sim 2026-12-21, the two side by side):
*   tt  CPU 1249 -> 1101 s; delays within 0.01 ps a code (the 4 GHz file's resolution), range
*       340.59 -> 340.58 ps, step 1.94835 -> 1.94834 ps, step6 and powers within 0.005 %,
*       inl_sample 0.812 -> 0.832 ps (codes 0 and 47 each 0.01 ps)
*   ff  CPU 1774 -> 1589 s; delays +0.00 to +0.03 ps, range 340.97 ps both, step +0.002 %,
*       pg power -0.015 %, inl_sample 0.823 -> 0.845 ps
*   ss  the 4 GHz run (the other deck was ended by a SIGTERM from outside in its 6 GHz run):
*       delays within 0.01 ps, range 338.51 -> 338.50 ps, step 1.93766 -> 1.93764 ps,
*       inl_sample 0.685 -> 0.695 ps; both solvers reach the operating point by source
*       stepping once gmin stepping has failed
* KLU found the operating point at tt, ss and ff. Where it finds none, the run leaves an empty
* plot and the deck fails (no figures, status 1; tried with two sources in parallel): a deck
* can't switch solvers.
* Not taken: the time grid sets the delays to about 0.1 ps. 6 GHz run alone at tt (2026-12-21),
* against 711.58 / 597.58 / 484.78 ps at codes 0 / 88 / 175 and 38006 iterations (419 s):
*   chgtol 1e-17, at most 5 ps   1.55 times the iterations (4448 rejected steps), delays -0.16
*                                to -0.33 ps
*   chgtol 1e-16, at most 5 ps   0.95 times, delays +0.29 to +0.36 ps
*   chgtol 1e-15, at most 5 ps   0.67 times, delays +1.19 to +1.29 ps, pg power +0.5 %
*   chgtol 1e-18, at most 5 ps   stopped unfinished after 1.65 times the CPU
* Both clocks at tt: the clock and div_r as B sources of the same waveform (no breakpoints):
* 11 % fewer iterations, delays +0.01 to +0.12 ps, pg power +0.16 %; source stepping alone for
* the operating point: 1.7 % fewer iterations, a different operating point (delays 0.01 ps).
.option method=trap rshunt=1e9 klu vntol=1e-4
* only what the control section reads is kept in memory
.save v(dtc_out) i(vpg) i(vdtc) i(viref)
.csparam n0c={n0}
.csparam vddc={vdd}
.csparam fullc={full}

.control
* results and failures are kept in shell variables: a vector made after a tran belongs to that
* run's plot and is gone once the next run makes its own
set failed = 0
let vh = vddc/2
compose sub4 values 0 175 15 16 88 160 112 47 48
compose sub6 values 0 88 175
* ---- one run a clock: 4 GHz, ratio 16; then 6 GHz, ratio 24 ----
foreach run 4 6
  if $run = 4
    let tdco = 250e-12
    let nrat = 16
    let nev = 11
    if fullc > 0.5
      let nev = 178
    end
    * the last event's level must fall by 6 periods into the next cycle: 7 periods show it
    let ntail = 7
    set fname = dtc_4g.txt
  else
    let tdco = 166.667e-12
    let nrat = 24
    let nev = 5
    if fullc > 0.5
      let nev = 47
    end
    * 16 periods: the power window runs from event 3 to the end of the run
    let ntail = 16
    set fname = dtc_6g.txt
  end
  alterparam tdco = $&tdco
  alterparam nrat = $&nrat
  alterparam seq = $run
  reset
  let tstop = (n0c + 1 + nrat*nev + ntail)*tdco
  * 2.5 ps at most: at 5 ps the kit's devices stop the run (step too small) within tens of ns;
  * at ff (told by its supply, 0.735 V) 2.5 ps still stops it at the clock input after some
  * 8 ns, 1.5 ps does not
  let tmax = 2.5e-12
  if vddc > 0.72
    let tmax = 1.5e-12
  end
  tran $&tmax $&tstop 0 $&tmax
  * a run with no operating point leaves an empty plot: tend then stays 0
  let tend = 0
  let tend = time[length(time)-1]
  if tend < tstop - tdco
    echo "dtc bench: the $run GHz run stopped at $&tend s of $&tstop s"
    set failed = 1
  end
  * ---- the event of each div_r edge ----
  let ncode = nev - 2
  let codes = vector(ncode)
  let delays = vector(ncode)
  let e = 3
  echo "# code delay_ps ($run GHz)" > $fname
  while e <= nev
    * clock edge that raises div_r for event e (edge index n0+1+nrat*(e-1)), 12 periods to in_dtc
    let tr = (n0c + 1 + nrat*(e-1))*tdco
    let tw = tr + 10*tdco
    let tnext = tr + nrat*tdco
    * a failed measure keeps its old value: start each from -1, which every check refuses
    let tx = -1
    let ty = -1
    meas tran tx when v(dtc_out)=$&vh rise=1 td=$&tw
    if tx > tw
      meas tran ty when v(dtc_out)=$&vh fall=1 td=$&tx
    end
    if tx < tw
      echo "dtc bench: event $&e at $run GHz: no DTC edge"
      set failed = 1
    end
    if tx > tnext
      echo "dtc bench: event $&e at $run GHz: the DTC edge left its own cycle"
      set failed = 1
    end
    if ty < tnext + 3*tdco
      echo "dtc bench: event $&e at $run GHz: dtc_out fell before tap 4 of the next cycle"
      set failed = 1
    end
    if ty > tnext + 6*tdco
      echo "dtc bench: event $&e at $run GHz: dtc_out still high 6 periods into the next cycle"
      set failed = 1
    end
    let k = e - 3
    if $run = 4
      if fullc > 0.5
        let cc = 97*k - 176*floor(97*k/176)
      else
        let cc = sub4[k]
      end
    else
      if fullc > 0.5
        let cc = 4*(17*k - 44*floor(17*k/44))
        if e = 47
          let cc = 175
        end
      else
        let cc = sub6[k]
      end
    end
    let dd = (tx - tr - 12*tdco)*1e12
    let codes[k] = cc
    let delays[k] = dd
    echo "$&cc $&dd" >> $fname
    let e = e + 1
  end
  * ---- least-squares step, sign, range ----
  let mc = mean(codes)
  let md = mean(delays)
  let slope = mean((codes - mc)*(delays - md))/mean((codes - mc)*(codes - mc))
  if $run = 4
    let step_ps = -slope
    let d0 = -1e9
    let d175 = -1e9
    let i = 0
    while i < length(codes)
      if codes[i] = 0
        let d0 = delays[i]
      end
      if codes[i] = 175
        let d175 = delays[i]
      end
      let i = i + 1
    end
    if d0 < -1e8
      set failed = 1
    end
    if d175 < -1e8
      set failed = 1
    end
    let range_ps = d0 - d175
    let latency_ns = (d0*1e-12 + 12*tdco)*1e9
    let sign_ok = 0
    if slope < 0
      if range_ps > 0
        let sign_ok = 1
      end
    end
    set r_range = "$&range_ps"
    set r_step = "$&step_ps"
    set r_sign = "$&sign_ok"
    set r_lat = "$&latency_ns"
  else
    let step6_ps = -slope
    let tp0 = (n0c + 1 + nrat*2)*tdco
    let ipg = 0
    let idtc = 0
    let iir = 0
    meas tran ipg avg i(vpg) from=$&tp0 to=$&tstop
    meas tran idtc avg i(vdtc) from=$&tp0 to=$&tstop
    meas tran iir avg i(viref) from=$&tp0 to=$&tstop
    let pg_power_mw = -ipg*vddc*1e3
    let dtc_power_mw = -idtc*vddc*1e3
    let iref_power_mw = -iir*vddc*1e3
    set r_step6 = "$&step6_ps"
    set r_pg = "$&pg_power_mw"
    set r_dtc = "$&dtc_power_mw"
    set r_iref = "$&iref_power_mw"
  end
end
if $failed = 0
  echo "range_ps = $r_range"
  echo "step_ps = $r_step"
  echo "sign_ok = $r_sign"
  echo "level_ok = 1"
  echo "latency_ns = $r_lat"
  echo "step6_ps = $r_step6"
  echo "pg_power_mw = $r_pg"
  echo "dtc_power_mw = $r_dtc"
  echo "iref_power_mw = $r_iref"
else
  echo "dtc bench: a run stopped, or a DTC edge is missing or out of its cycle; no figures"
  * spoil the point files too, so that the INL script refuses them
  echo "dtc bench failed" >> dtc_4g.txt
  echo "dtc bench failed" >> dtc_6g.txt
  quit 1
end
.endc
.end
