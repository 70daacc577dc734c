* RUFEL dco bench: tuning curves of the DCO, every band at fine 0 and 255, with its real loads
*
* Prints (one line each, "name = number"):
*   fmin_ghz, fmax_ghz       lowest and highest frequency over all bands and fine codes
*   overlap_min_pct          least overlap of two adjacent bands' fine ranges, as % of the lower
*                            band's fine range (100 * (min(top) - max(bottom)) / range)
*   band_step_max_pct        largest step between adjacent bands (fine 0), % of the lower band
*   band_step_min_pct        smallest such step (negative would mean a non-monotonic band code)
*   fine_range_steps_min     least ratio of a band's fine range to the step to the next band
*   preset_band, preset_fine the codes nearest 5.078125 GHz (FCW 20.3125 x 250 MHz), preset_ghz
*   kdco_hz                  Hz per fine LSB there (from fine codes 16 apart either side)
*   fine_step_mhz            mean fine step of the preset band, (f(fine 0) - f(fine 255)) / 255
*   power_mw                 DCO supply power at the preset point (taps driving their loads)
*   fine_curve_err_pct       largest error of 1/f linear in the fine code, at fine 64, 128, 192
*                            of four bands (the tuning-curve plot draws that line)
*   failed_points            measurements that found no edge (must be 0; figures print "failed")
* and a line "tune band B fine N f_ghz F" for each point, which the tuning-curve plot reads.
*
* Each point: en rises at 20 ps through 1 kohm, the codes sit on DC levels through 1 kohm, and
* the frequency is taken over 6 cycles of ck_out from its 2nd rising edge. A run stops at
* 1.1 x (2nd edge + 6 periods) of the band above, so that a band step up to 10 % (5.3 % at most
* at the corners) still ends after the 8th edge; slow bands cost more time.
* Why 6 cycles from the 2nd edge, and not fewer or later: the ring is not settled there. Its
* floating switch nodes take tens of cycles to reach their levels, and the top band's period
* grows by 0.25 % from cycles 2-5 to cycles 2-8 (typical corner; 1.1 % from cycle 3 to cycle
* 55); every figure is this window's, so the window stays as it is.
* Time step: each run's maximum step is its expected period / 120 (spc), taken from the band
* above (a shorter period), so that every run has 120 steps or more a cycle: the edges scale
* with the period (a slower band is a larger load on the same inverters), and so does the trap
* rule's error in the period. Beside a fixed 0.7 ps step, band 0 and band 31 at the slow corner
* ran 0.025 % slow at 100 steps a cycle and 0.007 % slow at 200 (1.5 times the Newton
* iterations of 100). A first, coarse run of band 63 (fine 0, the fastest point) gives the
* period for the first step. The three preset runs keep a 0.7 ps step (280 a cycle): kdco is
* the difference of two frequencies 0.3 % (fast corner) to 0.9 % (slow) apart, so a 1e-5
* difference in their period errors is 0.3 % of it at the fast corner (at 120 steps a cycle
* there, kdco came 0.27 % below that of the earlier fixed 0.7 ps step).
* chgtol = 1e-18: ngspice's default charge tolerance, 1e-14 C, is above every node charge of
* this kit, so its truncation-error control never shortened a step and every step was the
* maximum step; with 1e-18 it shortens the steps on the edges. With the default, a fixed 1 ps
* step stopped some runs at the fast corner ("timestep too small"); with 1e-18 every run there
* went through, at up to 2.1 ps (band 0).
* Operating point: source stepping alone (noopiter, gminsteps=0) finds it in about 70 Newton
* iterations, where the default (a direct try, then dynamic gmin stepping) took about 1100 a
* run; the two agreed within 1 uV at the ring, supply and switch nodes compared (typical, three
* bands).
* Run by hand, ngspice uses 27 C; sign-off sets the corner's temperature, supply and parameters.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/dco.sp

* defaults for a run by hand; the corner's parameters override them
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.param band=63 fine=0
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
* see the time step above
.option chgtol=1e-18 noopiter gminsteps=0

Vdd vdd 0 {vdd}
* the loads' own supply, so that power_mw is the DCO's alone
Vld vddl 0 {vdd}

* enable and codes: real edges and a 1 kohm source, like the logic's code buffers
Ven en_s 0 pwl(0 0 20p 0 40p {vdd})
Ren en_s en 1k
Vb0 bd0_s 0 {vdd*bit(band,0)}
Rb0 bd0_s bd0 1k
Vb1 bd1_s 0 {vdd*bit(band,1)}
Rb1 bd1_s bd1 1k
Vb2 bd2_s 0 {vdd*bit(band,2)}
Rb2 bd2_s bd2 1k
Vb3 bd3_s 0 {vdd*bit(band,3)}
Rb3 bd3_s bd3 1k
Vb4 bd4_s 0 {vdd*bit(band,4)}
Rb4 bd4_s bd4 1k
Vb5 bd5_s 0 {vdd*bit(band,5)}
Rb5 bd5_s bd5 1k
Vf0 fn0_s 0 {vdd*bit(fine,0)}
Rf0 fn0_s fn0 1k
Vf1 fn1_s 0 {vdd*bit(fine,1)}
Rf1 fn1_s fn1 1k
Vf2 fn2_s 0 {vdd*bit(fine,2)}
Rf2 fn2_s fn2 1k
Vf3 fn3_s 0 {vdd*bit(fine,3)}
Rf3 fn3_s fn3 1k
Vf4 fn4_s 0 {vdd*bit(fine,4)}
Rf4 fn4_s fn4 1k
Vf5 fn5_s 0 {vdd*bit(fine,5)}
Rf5 fn5_s fn5 1k
Vf6 fn6_s 0 {vdd*bit(fine,6)}
Rf6 fn6_s fn6 1k
Vf7 fn7_s 0 {vdd*bit(fine,7)}
Rf7 fn7_s fn7 1k

Xdco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out dco

* ck_div: a divider input, two inverters (4 and 8 fins) and the next cell's 2 fF
Nd1p d1 ck_div vddl vddl pmos_lvt l=20n nfin=4
Nd1n d1 ck_div 0 0 nmos_lvt l=20n nfin=4
Nd2p d2 d1 vddl vddl pmos_lvt l=20n nfin=8
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=8
Cd1 d1 0 {cwire}
Cd2 d2 0 {2f*cscale}
* ck_pg: a small load, the clock pins of the first flops (one 2-fin inverter and 1 fF)
Np1p p1 ck_pg vddl vddl pmos_lvt l=20n nfin=2
Np1n p1 ck_pg 0 0 nmos_lvt l=20n nfin=2
Cp1 p1 0 {1f*cscale}
* ck_out: the output buffer's first inverter (8 fins) and its next stage's 4 fF
No1p o1 ck_out vddl vddl pmos_lvt l=20n nfin=8
No1n o1 ck_out 0 0 nmos_lvt l=20n nfin=8
Co1 o1 0 {4f*cscale}
Cck1 ck_div 0 {cwire}
Cck2 ck_pg 0 {cwire}
Cck3 ck_out 0 {cwire}

.control
* ngspice keeps a vector made by let or meas in the plot of the last run, and a new run hides it.
* So every value that outlives a run is an element of a vector made here, before the first run
* (plot const): fhi, flo, st (state) and pr (preset); a scalar is copied out right before use.
set noaskquit
let vh = @vdd[dc] / 2
let ftarget = 5.078125e9
* steps a cycle, at least (the maximum step is the run's expected period / spc)
let spc = 120
let fhi = vector(64) * 0
let flo = vector(64) * 0
* st: 0 failed points, 1 period fine 0, 2 period fine 255, 3 start fine 0, 4 start fine 255,
*     5 worst 1/f-line error (%)
let st = vector(6) * 0
* pr: 0 band, 1 fine range share, 2 fine a, 3 fine b, 4 f(a), 5 f(b), 6 kdco, 7 fine,
*     8 f (GHz), 9 power (mW), 10 mean fine step (Hz)
let pr = vector(11) * 0
let pr[0] = -1
let pr[7] = -1
* ---- the first step: band 63 at fine 0, at a 2 ps step (a period within 0.1 %) ----
alterparam band = 63
alterparam fine = 0
reset
tran 2p 2.5n
let ta_probe = -1
let tb_probe = -1
meas tran ta_probe when v(ck_out)=$&vh rise=2
meas tran tb_probe when v(ck_out)=$&vh rise=8
if ta_probe > 0 & tb_probe > ta_probe
  let st[1] = (tb_probe - ta_probe) / 6
  let st[3] = ta_probe
end
* ---- fine 0 (fhi) and fine 255 (flo) of every band, from the top band down; each run stops at
* 1.1 x (2nd edge + 6 periods) of the band above (band 63 at fine 255: 1.2 x, of its fine 0) ----
foreach b 63 62 61 60 59 58 57 56 55 54 53 52 51 50 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alterparam band = $b
  alterparam fine = 0
  reset
  let tstop = 2.5e-9
  let hs = 0.7e-12
  if st[1] > 0
    let tstop = 1.1 * (st[3] + 6 * st[1])
    let hs = st[1] / spc
  end
  tran $&hs $&tstop
  let ta_h$b = -1
  let tb_h$b = -1
  meas tran ta_h$b when v(ck_out)=$&vh rise=2
  meas tran tb_h$b when v(ck_out)=$&vh rise=8
  if ta_h$b > 0 & tb_h$b > ta_h$b
    let st[1] = (tb_h$b - ta_h$b) / 6
    let st[3] = ta_h$b
    let fhi[$b] = 6 / (tb_h$b - ta_h$b)
  else
    let st[0] = st[0] + 1
  end
  let fg = fhi[$b] / 1e9
  echo "tune band $b fine 0 f_ghz $&fg"
  alterparam fine = 255
  reset
  let tstop = 1.2 * (st[3] + 6 * st[1])
  let hs = st[1] / spc
  if st[2] > 0
    let tstop = 1.1 * (st[4] + 6 * st[2])
    let hs = st[2] / spc
  end
  tran $&hs $&tstop
  let ta_l$b = -1
  let tb_l$b = -1
  meas tran ta_l$b when v(ck_out)=$&vh rise=2
  meas tran tb_l$b when v(ck_out)=$&vh rise=8
  if ta_l$b > 0 & tb_l$b > ta_l$b
    let st[2] = (tb_l$b - ta_l$b) / 6
    let st[4] = ta_l$b
    let flo[$b] = 6 / (tb_l$b - ta_l$b)
  else
    let st[0] = st[0] + 1
  end
  let fg = flo[$b] / 1e9
  echo "tune band $b fine 255 f_ghz $&fg"
end
* ---- preset for 5.078125 GHz: the band that holds it nearest the middle of its fine range,
* the fine code from two codes 32 apart around the estimate (1/f linear in the fine code);
* a 0.7 ps step in these three runs (see the time step above) ----
let k = 0
let pdist = 1e9
while k < 64
  if flo[k] <= ftarget & fhi[k] >= ftarget
    let x = (1 / ftarget - 1 / fhi[k]) / (1 / flo[k] - 1 / fhi[k])
    if abs(x - 0.5) < pdist
      let pdist = abs(x - 0.5)
      let pr[0] = k
      let pr[1] = x
    end
  end
  let k = k + 1
end
if pr[0] >= 0
  let n0 = floor(255 * pr[1] + 0.5)
  if n0 < 16
    let n0 = 16
  end
  if n0 > 239
    let n0 = 239
  end
  let pr[2] = n0 - 16
  let pr[3] = n0 + 16
  let pr[10] = (fhi[pr[0]] - flo[pr[0]]) / 255
  let pb = pr[0]
  let na = pr[2]
  alterparam band = $&pb
  alterparam fine = $&na
  reset
  let tstop = 80e-12 + 8.4 * 1.1 / ftarget
  tran 0.7p $&tstop
  let ta_pa = -1
  let tb_pa = -1
  meas tran ta_pa when v(ck_out)=$&vh rise=2
  meas tran tb_pa when v(ck_out)=$&vh rise=8
  if ta_pa > 0 & tb_pa > ta_pa
    let pr[4] = 6 / (tb_pa - ta_pa)
  else
    let st[0] = st[0] + 1
  end
  let nb = pr[3]
  alterparam fine = $&nb
  reset
  let tstop = 80e-12 + 8.4 * 1.1 / ftarget
  tran 0.7p $&tstop
  let ta_pb = -1
  let tb_pb = -1
  meas tran ta_pb when v(ck_out)=$&vh rise=2
  meas tran tb_pb when v(ck_out)=$&vh rise=8
  if ta_pb > 0 & tb_pb > ta_pb
    let pr[5] = 6 / (tb_pb - ta_pb)
  else
    let st[0] = st[0] + 1
  end
  if pr[4] > pr[5] & pr[5] > 0
    let pr[6] = (pr[4] - pr[5]) / 32
    let pr[7] = floor(pr[2] + (pr[4] - ftarget) / pr[6] + 0.5)
    let pf = pr[7]
    alterparam fine = $&pf
    reset
    let tstop = 80e-12 + 8.4 * 1.1 / ftarget
    tran 0.7p $&tstop
    let ta_pp = -1
    let tb_pp = -1
    meas tran ta_pp when v(ck_out)=$&vh rise=2
    meas tran tb_pp when v(ck_out)=$&vh rise=8
    if ta_pp > 0 & tb_pp > ta_pp
      let pr[8] = 6 / (tb_pp - ta_pp) / 1e9
      meas tran ip_pp avg i(vdd) from=$&ta_pp to=$&tb_pp
      let pr[9] = -ip_pp * @vdd[dc] * 1e3
    else
      let st[0] = st[0] + 1
    end
    let pb = pr[0]
    let pf = pr[7]
    let pg = pr[8]
    echo "tune band $&pb fine $&pf f_ghz $&pg preset"
  else
    let st[0] = st[0] + 1
  end
else
  let st[0] = st[0] + 1
end
* ---- middle fine codes of four bands: how far 1/f is from linear in the fine code ----
foreach b 0 21 42 63
  foreach n 64 128 192
    alterparam band = $b
    alterparam fine = $n
    reset
    let tstop = 80e-12 + 8.4 * 1.1 / flo[$b]
    let hs = 1 / (fhi[$b] * spc)
    tran $&hs $&tstop
    let ta_m$n$b = -1
    let tb_m$n$b = -1
    meas tran ta_m$n$b when v(ck_out)=$&vh rise=2
    meas tran tb_m$n$b when v(ck_out)=$&vh rise=8
    let fm = 0
    if ta_m$n$b > 0 & tb_m$n$b > ta_m$n$b
      let fm = 6 / (tb_m$n$b - ta_m$n$b)
      let fl = 1 / (1 / fhi[$b] + $n / 255 * (1 / flo[$b] - 1 / fhi[$b]))
      let er = abs(100 * (fm / fl - 1))
      if er > st[5]
        let st[5] = er
      end
    else
      let st[0] = st[0] + 1
    end
    let fg = fm / 1e9
    echo "tune band $b fine $n f_ghz $&fg"
  end
end
* ---- band overlap, band steps, range (no run after this point) ----
let ovmin = 1e9
let stepmax = -1e9
let stepmin = 1e9
let ratmin = 1e9
let k = 0
while k < 63
  let hib = fhi[k]
  let lob = flo[k]
  let hin = fhi[k+1]
  let lon = flo[k+1]
  let top = hib
  if hin < hib
    let top = hin
  end
  let bot = lob
  if lon > lob
    let bot = lon
  end
  let ov = 100 * (top - bot) / (hib - lob)
  if ov < ovmin
    let ovmin = ov
  end
  let stp = 100 * (hin / hib - 1)
  if stp > stepmax
    let stepmax = stp
  end
  if stp < stepmin
    let stepmin = stp
  end
  let rat = (hib - lob) / (hin - hib)
  if rat < ratmin
    let ratmin = rat
  end
  let k = k + 1
end
let fmin_g = minimum(flo) / 1e9
if minimum(fhi) / 1e9 < fmin_g
  let fmin_g = minimum(fhi) / 1e9
end
let fmax_g = maximum(fhi) / 1e9
if maximum(flo) / 1e9 > fmax_g
  let fmax_g = maximum(flo) / 1e9
end
* ---- figures ----
let nfail = st[0]
let curverr = st[5]
let pband = pr[0]
let pfine = pr[7]
let pghz = pr[8]
let kdco = pr[6]
let fstep_m = pr[10] / 1e6
let pmw = pr[9]
echo "failed_points = $&nfail"
if nfail > 0
  echo "fmin_ghz = failed"
  echo "fmax_ghz = failed"
  echo "overlap_min_pct = failed"
  echo "band_step_max_pct = failed"
  echo "power_mw = failed"
else
  echo "fmin_ghz = $&fmin_g"
  echo "fmax_ghz = $&fmax_g"
  echo "overlap_min_pct = $&ovmin"
  echo "band_step_max_pct = $&stepmax"
  echo "band_step_min_pct = $&stepmin"
  echo "fine_range_steps_min = $&ratmin"
  echo "fine_curve_err_pct = $&curverr"
  echo "preset_band = $&pband"
  echo "preset_fine = $&pfine"
  echo "preset_ghz = $&pghz"
  echo "kdco_hz = $&kdco"
  echo "fine_step_mhz = $&fstep_m"
  echo "power_mw = $&pmw"
end
.endc
.end
