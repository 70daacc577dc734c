// Cases of the closed-loop bench (included in tb_closed). Each sub-run: model knobs, reset,
// its own fixed seed, waits bounded in reference cycles.

// ---------------------------------------------------------------- model set-up
task automatic setup_model(input real kd, input real fs, input int sd);
  m.kdtc       = kd;
  m.fscale     = fs;
  m.fjump      = 1.0;
  m.fstep      = 1.0;
  m.seed       = sd;
  m.sig_ps     = 1.0;
  m.thr_ps     = -0.37;
  m.fcnt_mode  = 0;
  m.fcnt_c0    = 0;
  m.dco_phase0 = 0.0;
  m.retune();
endtask

localparam real KD_TT  = 1.948 / 1.953125;  // the model's typical DTC gain
localparam real KD_110 = 1.0 / 1.1;         // a DTC that needs g = 1.1

// Track n more reference cycles: lock held, time error bounded, g still at the right g.
task automatic track_more(input int n, input string what);
  bit  held;
  real g;
  watch(n, held);
  check(held, $sformatf("%s: lock not held over %0d cycles of tracking", what, n));
  check(err_max <= ERR_MAX_PS,
        $sformatf("%s: time error %.2f ps in tracking (limit %.1f)", what, err_max,
                  ERR_MAX_PS));
  check($abs(f_err) <= F_TOL,
        $sformatf("%s: DCO %.1f ppm off the channel in tracking", what, f_err * 1.0e6));
  read_g(g);
  check($abs(g - m.g_right()) <= G_TOL * m.g_right(),
        $sformatf("%s: g %.5f after %0d cycles of tracking, right g %.5f", what, g, n,
                  m.g_right()));
  $display("info %s/%s: %s: after %0d cycles of tracking: g %.5f, peak time error %.3f ps",
           case_name, sub, what, n, g, err_max);
endtask

// Relock after an FCW write: lock must fall, rise again within RELOCK_MAX, then hold with
// the time error bounded; g unchanged within G_TOL. relock_go: the write and the wait of up to
// nmax cycles (took: cycles from the write to lock's rise after its fall, or -1); relock_judge:
// the checks after that lock; relock_took: both, with the cycles returned (a wait beyond
// RELOCK_MAX only measures: a lock after it is a failed check, then judged as any other).
task automatic relock_go(input real fcw, input int nmax, output int took, output bit fell);
  wreg(A_FCW, fcw_word(fcw));
  fcw_now = real'(fcw_word(fcw)) / 65536.0;
  fell = 0;
  took = -1;
  for (int i = 0; i < nmax; i++) begin
    @(posedge ref_clk);
    #0.5;
    if (lock !== 1'b1) fell = 1;
    else if (fell) begin
      took = i + 1;
      break;
    end
  end
endtask

task automatic relock_judge(input real fcw, input real g_before, input string what,
                            output real g);
  bit held;
  watch(OBS, held);
  check(held, $sformatf("%s: lock not held over %0d cycles after relock", what, OBS));
  check(err_max <= ERR_MAX_PS,
        $sformatf("%s: time error %.2f ps after relock (limit %.1f)", what, err_max,
                  ERR_MAX_PS));
  check($abs(f_err) <= F_TOL,
        $sformatf("%s: DCO %.1f ppm off the new channel after relock", what, f_err * 1.0e6));
  check(band_right(bd, fcw * 250.0e6, BAND_TOL),
        $sformatf("%s: band %0d after relock, nearest %0d", what, bd,
                  band_nearest(fcw * 250.0e6)));
  read_g(g);
  check($abs(g - g_before) <= G_TOL * g_before,
        $sformatf("%s: g %.5f after relock, %.5f before", what, g, g_before));
  $display("info %s/%s: %s: g %.5f before, %.5f after; peak time error %.3f ps", case_name,
           sub, what, g_before, g, err_max);
endtask

task automatic relock_took(input real fcw, input real g_before, input string what,
                           input int nmax, output int took);
  bit  fell;
  real g;
  relock_go(fcw, nmax, took, fell);
  check(fell, $sformatf("%s: lock did not fall after the FCW write", what));
  if (took > RELOCK_MAX)
    check(0, $sformatf("%s: relock after %0d reference cycles, limit %0d (1 us)", what, took,
                       RELOCK_MAX));
  else if (nmax == RELOCK_MAX)
    check(took > 0, $sformatf("%s: no relock within %0d reference cycles (1 us)", what, nmax));
  else
    check(took > 0, $sformatf("%s: no relock within %0d reference cycles (limit %0d)", what,
                              nmax, RELOCK_MAX));
  if (took <= 0) return;
  $display("info %s/%s: %s: relock after %0d reference cycles (%.3f us)", case_name, sub,
           what, took, took * T_REF_NS / 1000.0);
  relock_judge(fcw, g_before, what, g);
endtask

task automatic relock_to(input real fcw, input real g_before, input string what);
  int took;
  relock_took(fcw, g_before, what, RELOCK_MAX, took);
endtask

// A cold start judged in full; returns g (or -1). The divider hold is never raised by it.
task automatic cold_judged(input real fcw, input real g0, output real g);
  int took, h0;
  h0 = m.holds;
  cold_start(fcw, g0, COLD_MAX, took);
  check(m.holds == h0, $sformatf("hold: dh raised %0d times in the cold start at FCW %.6f",
                                 m.holds - h0, fcw));
  check(band_right(bd, fcw * 250.0e6, BAND_TOL),
        $sformatf("band %0d at FCW %.6f, nearest %0d", bd, fcw, band_nearest(fcw * 250.0e6)));
  judge_lock(took, COLD_MAX, $sformatf("cold start at FCW %.6f", fcw), g);
endtask

// ---------------------------------------------------------------- cases
task automatic case_cold();
  real g;
  setup_model(KD_TT, 1.0, 11);
  begin_sub("fcw20.3125");
  cold_judged(20.3125, 0.0, g);
  judge_flags("cold start", 0);
endtask

task automatic case_relock();
  real g;
  setup_model(KD_TT, 1.0, 12);
  begin_sub("fcw20.3125+5%");
  cold_judged(20.3125, 0.0, g);
  if (g > 0.0) relock_to(20.3125 * 1.05, g, "relock to FCW 21.328125");
  judge_flags("relock", 0);
endtask

// C1: cold start and relock from reference phases across the whole period. Eight sub-runs
// at FCW 20.3125, each aimed at one phase e_k = -1750 + 500*k ps: when STATUS first shows
// ACQUIRE, the reference takes a phase step (0 to 4 ns late) that puts the next DTC edge e_k
// from its reference edge, so the loop starts acquiring from e_k. Cold start within 4 us;
// then relock to 21.328125 (+5 %), its ACQUIRE aimed at the same e_k, within 1 us. Each:
// right band, lock held with the time error bounded, g right and unchanged, no cal_fail,
// band_fail or lost; and the phase reached within C1_AIM of the aim (the first DTC edge
// after the step: the stimulus did what it says). A relock with no lock to start from is a
// failed check.
localparam real C1_AIM = 150.0;    // ps: the search leaves up to half a band step (1.2 % at
                                   // 5 GHz), 50 ps a reference cycle, for up to two cycles

task automatic c1_phase(input string what, input real aim);
  check(acq_seen, $sformatf("%s: never entered ACQUIRE", what));
  if (!acq_seen) return;
  check(acq_hit, $sformatf("%s: no DTC edge after the phase step", what));
  if (!acq_hit) return;
  $display("info %s/%s: %s enters ACQUIRE at %.1f ps, reference stepped %.1f ps: %.1f ps %s",
           case_name, sub, what, acq_err, acq_step, acq_first,
           $sformatf("(aimed %.0f ps)", aim));
  check($abs(acq_first - aim) <= C1_AIM,
        $sformatf("%s: the first DTC edge after the step %.1f ps from its reference, aimed %.0f",
                  what, acq_first, aim));
endtask

task automatic case_c1();
  real g, aim;
  for (int k = 0; k < 8; k++) begin
    aim = -1750.0 + 500.0 * k;
    setup_model(KD_TT, 1.0, 121 + k);
    begin_sub($sformatf("aim%+0dps", int'(aim)));
    acq_aim(aim);
    cold_judged(20.3125, 0.0, g);
    c1_phase("cold start", aim);
    if (g > 0.0) begin
      acq_aim(aim);
      relock_to(20.3125 * 1.05, g, "relock to FCW 21.328125");
      c1_phase("relock", aim);
    end else
      check(0, "relock not run: no lock from the cold start to start it from");
    acq_off();
    judge_flags("C1", 0);
  end
endtask

// R2 (ends): cold starts at the ends of the output range, FCW 16.0 (4.0 GHz, an integer
// channel: calibration on the temporary fraction), 24.0 and 24.99 (6.2475 GHz, ratios 24 and
// 25): lock within 4 us on a right band, g right, no flag.
task automatic case_r2ends();
  real g, f[3];
  f[0] = 16.0;
  f[1] = 24.0;
  f[2] = 24.99;
  for (int i = 0; i < 3; i++) begin
    setup_model(KD_TT, 1.0, 131 + i);
    begin_sub($sformatf("fcw%.2f", f[i]));
    cold_judged(f[i], 0.0, g);
    $display("info %s/%s: band %0d, nearest %0d", case_name, sub, bd,
             band_nearest(f[i] * 250.0e6));
    judge_flags("R2 ends", 0);
  end
endtask

// L1: a DTC that needs g = 1.1, g starting above and below
task automatic case_l1();
  real g, g0s[2];
  g0s[0] = 1.30;
  g0s[1] = 0.90;
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_110, 1.0, 21 + i);
    begin_sub($sformatf("g0=%.2f", g0s[i]));
    cold_judged(20.3125, g0s[i], g);
    if (g > 0.0) track_more(500, "tracking");
    judge_flags("L1", 0);
  end
endtask

// L2: calibration at FCW 20.3125 and 20.5 (MASH-1 residue's lag-1 correlation -0.29 and -1)
task automatic case_l2();
  real g, f[2];
  f[0] = 20.3125;
  f[1] = 20.5;
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_110, 1.0, 31 + i);
    begin_sub($sformatf("fcw%.4f", f[i]));
    cold_judged(f[i], 0.0, g);
    if (g > 0.0) track_more(1500, "tracking");
    judge_flags("L2", 0);
  end
endtask

// L3/C4: targets beside the early search bands (32, then 16 and 48, then 24 and 40), the
// model scaled so that the band sits at 5 GHz, at several counter phases and both counter
// modes (restart at enable as the transistors, and free-running).
task automatic case_l3();
  int  bands[6], sides[6], modes[6], c0s[6];
  real fs, ft, fcw, g, ph[6];
  int  took;
  bands = '{32, 32, 16, 48, 24, 40};
  sides = '{-1, 1, 1, -1, 1, -1};
  modes = '{0, 1, 1, 0, 1, 1};
  c0s   = '{1, 13, 30, 0, 47, 22};
  ph    = '{0.0, 0.37, 0.81, 0.5, 0.13, 0.66};
  for (int i = 0; i < 6; i++) begin
    setup_model(KD_TT, 1.0, 41 + i);
    fs = 5.0e9 / m.fc_of(bands[i]);
    setup_model(KD_TT, fs, 41 + i);
    m.fcnt_mode  = modes[i];
    m.fcnt_c0    = c0s[i];
    m.dco_phase0 = ph[i];
    ft  = 5.0e9 * (1.0 + 0.006 * sides[i]);
    fcw = $floor(ft / 250.0e6 * 65536.0 + 0.5) / 65536.0;
    begin_sub($sformatf("band%0d%s0.6%%,mode%0d,c0=%0d", bands[i], sides[i] > 0 ? "+" : "-",
                        modes[i], c0s[i]));
    cold_start(fcw, 0.0, COLD_MAX, took);
    check(band_right(bd, fcw * 250.0e6, BAND_TOL),
          $sformatf("band %0d, nearest %0d (target beside band %0d)", bd,
                    band_nearest(fcw * 250.0e6), bands[i]));
    $display("info %s/%s: band %0d, nearest %0d", case_name, sub, bd,
             band_nearest(fcw * 250.0e6));
    check(took > 0, $sformatf("no lock within %0d reference cycles", COLD_MAX));
    judge_flags("L3", 0);
  end
endtask

// R2: the DCO off by -40 % and +40 %: the search still finds the right band
task automatic case_r2();
  real g, fs[2];
  fs[0] = 0.6;
  fs[1] = 1.4;
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_TT, fs[i], 51 + i);
    begin_sub($sformatf("dco%+0d%%", int'((fs[i] - 1.0) * 100.0)));
    cold_judged(20.3125, 0.0, g);
    judge_flags("R2", 0);
  end
endtask

// L4: target above the top band and below the bottom one
task automatic case_l4();
  real fs[2], fcw[2];
  int  bend[2];
  bit  flagged, stayed;
  fs[0] = 0.5;   fcw[0] = 24.0;  bend[0] = 63;   // top band, fine 0: 5.31 GHz < 6.0 GHz
  fs[1] = 2.0;   fcw[1] = 16.0;  bend[1] = 0;    // bottom band, fine 255: 4.48 GHz > 4.0 GHz
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_TT, fs[i], 61 + i);
    if (i == 0) begin_sub("above_top");
    else begin_sub("below_bottom");
    check(i == 0 ? m.f_of(63, 0) < fcw[i] * 250.0e6 : m.f_of(0, 255) > fcw[i] * 250.0e6,
          "the model's band range does not exclude the target");
    start_cold(fcw[i], 0.0);
    flagged = 0;
    for (int k = 0; k < COLD_MAX && !flagged; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (ever_bandfail) flagged = 1;
    end
    check(flagged, $sformatf("no band_fail within %0d reference cycles", COLD_MAX));
    stayed = 1;
    for (int k = 0; k < OBS; k++) begin
      @(posedge ref_clk);
      #0.5;
      if (bd !== 6'(bend[i])) stayed = 0;
    end
    check(stayed, $sformatf("band not held at %0d after band_fail (bd %0d)", bend[i], bd));
    check(!wrapped, "the band wrapped between 0 and 63");
    check(!ever_lock, "lock reported");
    check(!st_x, "STATUS unknown");
  end
endtask

// L5: no loss over a long noisy tracking run (detector jitter 1 ps rms and a DTC with a
// 0.4 ps bow of INL, tests/cases/closed_inl_bow.txt); loss flagged after a 5 % jump of the
// oscillator, loop held
task automatic case_l5();
  real g;
  bit  held, lost;
  setup_model(KD_TT, 1.0, 71);
  check(m.load_inl("../../cases/closed_inl_bow.txt") == 1, "INL table not loaded");
  begin_sub("track20k");
  cold_judged(20.3125, 0.0, g);
  if (g > 0.0) begin
    watch(20000, held);
    check(held, "lock not held over 20000 decisions");
    check(!ever_lost, "lost flagged in 20000 decisions of tracking");
    check(err_max <= ERR_MAX_PS, $sformatf("time error %.2f ps over 20000 decisions", err_max));
    $display("info %s/%s: 20000 decisions: peak time error %.3f ps, lost %0d", case_name, sub,
             err_max, ever_lost);
    sub = "jump5%";
    ever_lost = 0;
    wreg(A_CTRL, CTRL_COLD | (32'h1 << C_HOLD));
    m.fjump = 1.05;
    m.retune();
    lost = 0;
    for (int k = 0; k < 500 && !lost; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (ever_lost) begin
        lost = 1;
        $display("info %s/%s: loss flagged %0d reference cycles after the jump", case_name,
                 sub, k + 1);
      end
    end
    check(lost, "no loss flagged within 500 reference cycles of a 5 % jump, loop held");
    check(lock !== 1'b1, "lock still up after the jump");
  end
endtask

// C3: cold start at FCW 20 + 1/512: g calibrated on a temporary fraction, kept in tracking
task automatic case_c3();
  real g;
  setup_model(KD_110, 1.0, 81);
  begin_sub("fcw20+1/512");
  cold_judged(20.0 + 1.0 / 512.0, 0.0, g);
  check(ever_calfrac, "the calibration fraction was never in use (STATUS[13])");
  if (g > 0.0) track_more(1000, "tracking at 1/512");
  judge_flags("C3", 0);
endtask

// R5: starts at FCW 20.0 and 20 + 2^-10, then relock (+5 %)
task automatic case_r5();
  real g, f0[2];
  f0[0] = 20.0;
  f0[1] = 20.0 + 1.0 / 1024.0;
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_110, 1.0, 91 + i);
    begin_sub($sformatf("fcw%.6f", f0[i]));
    cold_judged(f0[i], 0.0, g);
    if (g > 0.0) relock_to(f0[i] + 1.0, g, $sformatf("relock to FCW %.6f", f0[i] + 1.0));
    judge_flags("R5", 0);
  end
endtask

// A calibration that can't succeed: the DTC needs g = 1.6 or 0.6, beyond the clamps
task automatic case_calfail();
  real gr[2];
  bit  flagged, quiet;
  gr[0] = 1.6;
  gr[1] = 0.6;
  for (int i = 0; i < 2; i++) begin
    setup_model(1.0 / gr[i], 1.0, 101 + i);
    begin_sub($sformatf("g_needed=%.1f", gr[i]));
    start_cold(20.3125, 0.0);
    flagged = 0;
    for (int k = 0; k < 3 * COLD_MAX && !flagged; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (ever_calfail) flagged = 1;
    end
    check(flagged, $sformatf("no cal_fail within %0d reference cycles", 3 * COLD_MAX));
    quiet = 1;
    for (int k = 0; k < OBS; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (!busy && st[7] !== 1'b1) quiet = 0;
    end
    check(quiet, "cal_fail not held after it was set");
    check(!ever_lock, "lock reported");
    check(!st_x, "STATUS unknown");
  end
endtask

// preset: the loop closed from a preset start (band and fine code from the model's law; the
// ACQUIRE gains written, 4 codes proportional and 1/32 code integral, so that the case does
// not hang on the register defaults, which serve the cold start's pull-in), before any search
// or calibration, at FCW 20.3125 and 20.5 with a DTC that needs g = 1.1:
//   g0 = 1.1, LMS off: the time error after 1500 cycles of ACQUIRE (the DCO starts at any
//        phase, up to 2 ns from the reference) and 250 of TRACK; it shows the bench's loop
//        closes with the right signs and pairings of ratio and code;
//   g0 = 1.0, LMS on in TRACK (mu 2^-10 instead of 2^-14, so that it converges in about 2000
//        cycles): g within 0.25 % of 1.1 and the time error bounded after 1500 + 2500 cycles.
//        The LMS's pairing of acc with its own edge's decision (review case L2) is what this
//        needs; at 20.5 a neighbour's decision runs g the wrong way.
task automatic case_preset();
  real ft, fine, g, fcw[2];
  int  b, lms;
  bit  held;
  fcw[0] = 20.3125;
  fcw[1] = 20.5;
  for (int i = 0; i < 4; i++) begin
    lms = i / 2;
    setup_model(KD_110, 1.0, 111 + i);
    if (lms) begin_sub($sformatf("fcw%.4f,g0=1.0,lms", fcw[i%2]));
    else begin_sub($sformatf("fcw%.4f,g0=1.1", fcw[i%2]));
    ft   = fcw[i%2] * 250.0e6;
    b    = band_nearest(ft);
    fine = 128.0 + (m.fc_of(b) - ft) / m.kdco(m.fc_of(b));
    wreg(A_FCW, fcw_word(fcw[i%2]));
    fcw_now = fcw[i%2];
    wreg(A_BAND, 32'(b));
    wreg(A_PRESET_INT, 32'(longint'($floor(fine * 1048576.0))));
    wreg(A_G, 32'(int'($floor((lms ? 1.0 : 1.1) * 16384.0 + 0.5))));
    wreg(A_ACQ_BETA, 32'(4 << 20));
    wreg(A_ACQ_ALPHA, 32'h00008000);
    wreg(A_ACQ_CYCLES, 32'd1500);
    wreg(A_LMS_CFG, 32'h10060A08);
    wreg(A_CTRL, (32'h1 << C_RUN) | (32'h1 << C_PRESET) | (32'h1 << C_FORCE_BAND) |
                 (lms ? (32'h1 << C_LMS_EN) : 32'h0));
    repeat (lms ? 3750 : 1750) @(posedge ref_clk);
    watch(OBS, held);
    check(err_n > OBS / 2, $sformatf("%0d DTC edges in %0d cycles", err_n, OBS));
    check(err_max <= ERR_MAX_PS, $sformatf("time error %.2f ps at the end", err_max));
    check($abs(f_err) <= F_TOL, $sformatf("DCO %.1f ppm off the channel", f_err * 1.0e6));
    read_g(g);
    check($abs(g - m.g_right()) <= G_TOL * m.g_right(),
          $sformatf("g %.5f, right g %.5f", g, m.g_right()));
    $display("info %s/%s: band %0d, fine %.2f: g %.5f, peak time error %.3f ps over %0d %s",
             case_name, sub, b, fine, g, err_max, err_n,
             $sformatf("edges, DCO %+.2f ppm", f_err * 1.0e6));
    check(m.holds == 0, $sformatf("hold: dh raised %0d times in a preset start", m.holds));
  end
endtask

// relock_slow (R6 at the slowest fine step): the model's fine step scaled to the ff corner's
// (fstep 0.4 and 0.25 of typical: 0.58 and 0.36 MHz a code at 5.3 GHz, against 0.31 to 0.69
// from the ngspice model bench at ff). FINE_CFG written as the start-up contract allows, with
// FINE_REF the typical kf of the relock's band (the law at fstep 1: what a chip team sets
// TRK_BETA for). Relock to 21.328125 with the channel 0.5 % above or below its band's
// fine-128 frequency (the frequency error the re-acquire pulls in: 20 ps a reference cycle,
// about 45 and 75 codes), fscale chosen so; the cold start before it at the fine-128
// frequency of the band nearest 5 % below (FCW to 2^-16; the step is +5.1 % and +6.1 %);
// the relock's ACQUIRE aimed at eight phases (-1750 + 500*k ps, as case C1). Each
// relock within RELOCK_MAX (250) cycles, then relock_to's checks; the cold start within
// COLD_MAX. Prints the cycles of each. +seed_off=N (outside the bench: vvp -n
// build/tb_closed.vvp +case=relock_slow +seed_off=1000) adds N to every sub-run's seed, for
// the statistics of its starts beyond the bench's fixed seeds.
localparam real SLOW_OFF = 0.005;   // the relock channel's offset from its band's centre
task automatic case_relock_slow();
  real fstep[2], offs[2], bests[2], fcw0s[2], aim, f1, g, best, kft;
  int  b0, b1, fref, n, seed_off;
  if (!$value$plusargs("seed_off=%d", seed_off)) seed_off = 0;
  fstep[0] = 0.4;
  fstep[1] = 0.25;
  offs[0]  = -SLOW_OFF;
  offs[1]  = SLOW_OFF;
  f1 = 21.328125 * 250.0e6;
  // fscale for each offset: the relock channel at offs[j] from the fine-128 frequency of its
  // nearest band; the cold channel at the fine-128 frequency of the band nearest f1/1.05
  for (int j = 0; j < 2; j++) begin
    setup_model(KD_TT, 1.0, 141);
    b1 = band_nearest(f1);
    bests[j] = f1 / (m.fc_of(b1) * (1.0 + offs[j]));
    setup_model(KD_TT, bests[j], 141);
    b0 = band_nearest(f1 / 1.05);
    fcw0s[j] = $floor(m.fc_of(b0) / 250.0e6 * 65536.0 + 0.5) / 65536.0;
  end
  n = 0;
  for (int i = 0; i < 2; i++)
    for (int j = 0; j < 2; j++)
      for (int k = 0; k < 8; k++) begin
        aim = -1750.0 + 500.0 * k;
        n++;
        best = bests[j];
        begin_sub($sformatf("fstep%.2f,off%+.1f%%,aim%+0dps", fstep[i], offs[j] * 100.0,
                            int'(aim)));
        check(best > 0.0 && band_nearest(f1) >= 0, "no fscale for the case's channels");
        if (best > 0.0) begin
          setup_model(KD_TT, best, 141 + n + seed_off);
          b1  = band_nearest(f1);
          kft = (m.f_of(b1, 0) - m.f_of(b1, 255)) * 64.0e-9;   // typical kf, fstep 1
          fref = int'(kft + 0.5);
          m.fstep = fstep[i];
          m.retune();
          $display("info %s/%s: fscale %.5f, band %0d, channel %+.3f %% off, fine step %.3f %s",
                   case_name, sub, best, b1, 100.0 * (f1 / m.fc_of(b1) - 1.0),
                   m.fine_lsb(b1, 128) / 1.0e6,
                   $sformatf("MHz a code, FINE_REF %0d (kf %.1f here)", fref,
                             (m.f_of(b1, 0) - m.f_of(b1, 255)) * 64.0e-9));
          wreg(A_FINE_CFG, 32'(fref));
          $display("info %s/%s: cold channel FCW %.6f, step %+.2f %%", case_name, sub,
                   fcw0s[j], 100.0 * (21.328125 / fcw0s[j] - 1.0));
          cold_judged(fcw0s[j], 0.0, g);
          if (g > 0.0) begin
            acq_aim(aim);
            relock_to(21.328125, g, "relock to FCW 21.328125");
            c1_phase("relock", aim);
          end else
            check(0, "relock not run: no lock from the cold start to start it from");
          acq_off();
        end
        judge_flags("relock_slow", 0);
      end
endtask

// calfail_low (L4): a DTC that needs g = 0.63, below the lower clamp (0.75; the ngspice model
// bench's DTC with CG1 sized wrong, gain ratio 1.59). From g = 1.0 and from g = 0.80: cal_fail
// within 3*COLD_MAX cycles and held, g read back at the lower clamp (0.75 within one LSB),
// no lock at any time, STATUS never unknown, the state FAILED (no hang in CALIBRATE).
task automatic case_calfail_low();
  real g, g0s[2];
  bit  flagged, quiet;
  g0s[0] = 0.0;    // the register's reset value, 1.0
  g0s[1] = 0.80;
  for (int i = 0; i < 2; i++) begin
    setup_model(1.0 / 0.63, 1.0, 161 + i);
    begin_sub($sformatf("g_needed=0.63,g0=%.2f", g0s[i] > 0.0 ? g0s[i] : 1.0));
    start_cold(20.3125, g0s[i]);
    flagged = 0;
    for (int k = 0; k < 3 * COLD_MAX && !flagged; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (ever_calfail) flagged = 1;
    end
    check(flagged, $sformatf("no cal_fail within %0d reference cycles", 3 * COLD_MAX));
    quiet = 1;
    for (int k = 0; k < OBS; k++) begin
      @(posedge ref_clk);
      #1.5;
      if (!busy && (st[7] !== 1'b1 || st[3:0] !== ST_FAILED)) quiet = 0;
    end
    check(quiet, "cal_fail or FAILED not held after cal_fail was set");
    read_g(g);
    check($abs(g - 0.75) <= 1.0 / 16384.0,
          $sformatf("g %.5f after cal_fail, the lower clamp 0.75", g));
    if (flagged)
      $display("info %s/%s: cal_fail set, g %.5f (right g %.3f)", case_name, sub, g,
               m.g_right());
    else
      $display("info %s/%s: cal_fail not set, g %.5f (right g %.3f)", case_name, sub, g,
               m.g_right());
    check(!ever_lock, "lock reported");
    check(!st_x, "STATUS unknown");
  end
endtask

// ---------------------------------------------------------------- review R18, R24, R25, R26
// The fine code (real) at which band b gives frequency f, by the model's law with its knobs
// (fscale, fjump, fstep): the inverse of m.f_of.
function automatic real fine_for(input int b, input real f);
  real c, n;
  c = (m.fscale * m.fjump * 1.0e12 / f / m.KT) ** (1.0 / m.P);
  n = (c - m.C0 - real'(63 - b)) / m.RF;
  return 128.0 + (n - 128.0) / m.fstep;
endfunction

// x wrapped into -2000 .. +2000 ps (a time error against the nearest reference edge)
function automatic real wrap_ps(input real x);
  return x - 4000.0 * $floor((x + 2000.0) / 4000.0);
endfunction

// FINE_CFG as relock_slow writes it: FINE_REF the typical kf (fstep 1) of the band nearest f
task automatic fine_ref_for(input real f);
  real fs0;
  int  b;
  fs0 = m.fstep;
  m.fstep = 1.0;
  b = band_nearest(f);
  wreg(A_FINE_CFG, 32'(int'((m.f_of(b, 0) - m.f_of(b, 255)) * 64.0e-9 + 0.5)));
  m.fstep = fs0;
endtask

// relock_phase (R18): relocks of +5 % from a locked channel, from eight start phases across
// the reference period: after the cold start's lock and its watch, the reference is stepped
// (0 to 4 ns late, as case C1 aims) so that the next DTC edge lands e_k = -1750 + 500*k ps
// from its reference edge, then the FCW is written. At the typical fine step (20.3125 to
// 21.328125) and at relock_slow's slowest, 0.25 of typical (0.36 MHz a code at 5.3 GHz; the
// ngspice model bench at ff gave 0.31 to 0.69), FINE_CFG written as relock_slow does, with
// relock_slow's second channel pair (21.328125 set 0.5 % above its band's fine-128
// frequency by fscale; the cold start at the fine-128 frequency of the band nearest 5 %
// below, a step of +6.1 %). Each relock within RELOCK_MAX, then relock_to's checks; the start
// phase reached within PH_TOL of its aim (the stimulus did what it says); the phase of the
// relock's first ACQUIRE cycle printed. Prints each relock's cycles (waited for up to twice
// RELOCK_MAX, "none" beyond) and the worst.
localparam real PH_TOL = 100.0;    // ps: a locked loop moves 0.1 ps a cycle (TRACK gains)
task automatic case_relock_phase();
  real fsteps[2], fss[2], fcw0s[2], aim, f1, g, e1;
  int  took, worst[2], over[2], b1;
  string list[2], wtxt;
  fsteps[0] = 1.0;
  fsteps[1] = 0.25;
  f1 = 21.328125 * 250.0e6;
  fss[0] = 1.0;
  fcw0s[0] = 20.3125;
  setup_model(KD_TT, 1.0, 171);
  b1 = band_nearest(f1);
  fss[1] = f1 / (m.fc_of(b1) * (1.0 + SLOW_OFF));
  setup_model(KD_TT, fss[1], 171);
  fcw0s[1] = $floor(m.fc_of(band_nearest(f1 / 1.05)) / 250.0e6 * 65536.0 + 0.5) / 65536.0;
  for (int i = 0; i < 2; i++) begin
    worst[i] = 0;
    over[i] = 0;
    list[i] = "";
    for (int k = 0; k < 8; k++) begin
      aim = -1750.0 + 500.0 * k;
      setup_model(KD_TT, fss[i], 171 + 8 * i + k);
      begin_sub($sformatf("fstep%.2f,start%+0dps", fsteps[i], int'(aim)));
      if (fsteps[i] < 1.0) begin
        m.fstep = fsteps[i];
        m.retune();
        fine_ref_for(f1);
        b1 = band_nearest(f1);
        $display("info %s/%s: fscale %.5f, band %0d, channel %+.3f %% off, fine step %.3f %s",
                 case_name, sub, fss[i], b1, 100.0 * (f1 / m.fc_of(b1) - 1.0),
                 m.fine_lsb(b1, 128) / 1.0e6,
                 $sformatf("MHz a code; cold channel FCW %.6f, step %+.2f %%", fcw0s[i],
                           100.0 * (21.328125 / fcw0s[i] - 1.0)));
      end
      cold_judged(fcw0s[i], 0.0, g);
      if (g > 0.0) begin
        @(posedge ref_clk);
        #1.5;
        m.ref_step(aim_step(m.err_ps, aim));
        @(posedge ref_clk);
        @(m.n_dtc);
        e1 = m.err_ps;
        check($abs(wrap_ps(e1 - aim)) <= PH_TOL,
              $sformatf("start phase %.1f ps, aimed %.0f (tolerance %.0f)", e1, aim, PH_TOL));
        acq_probe();
        relock_took(21.328125, g, $sformatf("relock to FCW 21.328125 from %.0f ps", e1),
                    2 * RELOCK_MAX, took);
        if (acq_seen)
          $display("info %s/%s: the relock's ACQUIRE starts with the DTC edge %.1f ps %s",
                   case_name, sub, acq_err, $sformatf("from its reference edge, then %.1f ps",
                                                      acq_first));
        else
          $display("info %s/%s: the relock never showed ACQUIRE", case_name, sub);
        acq_off();
        if (took > 0) list[i] = {list[i], $sformatf(" %0d", took)};
        else list[i] = {list[i], " none"};
        if (took > worst[i] || took <= 0) worst[i] = (took <= 0) ? 9999 : took;
        if (took <= 0 || took > RELOCK_MAX) over[i]++;
      end else begin
        check(0, "relock not run: no lock from the cold start to start it from");
        list[i] = {list[i], " -"};
        over[i]++;
      end
      judge_flags("relock_phase", 0);
    end
  end
  end_sub();
  sub = "-";
  for (int i = 0; i < 2; i++) begin
    if (worst[i] == 9999)
      wtxt = $sformatf("worst: none within %0d; %0d of 8 over %0d", 2 * RELOCK_MAX, over[i],
                       RELOCK_MAX);
    else
      wtxt = $sformatf("worst %0d (limit %0d); %0d of 8 over it", worst[i], RELOCK_MAX, over[i]);
    $display("info %s: fine step %.2f of typical: relock cycles from -1750 .. +1750 ps:%s; %s",
             case_name, fsteps[i], list[i], wtxt);
  end
endtask

// CALIBRATE watch (case cal_edge): while STATUS shows CALIBRATE, fn's range and mean and the
// cycles with the integrator at a rail (STATUS[8], [9])
int  cw_n = 0, cw_rail = 0, cw_min = 999, cw_max = -1;
real cw_sum = 0.0;
always @(posedge ref_clk) begin
  #1.3;
  if (rst_n && !busy && st[3:0] === ST_CALIBRATE && ^fn !== 1'bx) begin
    cw_n++;
    if (st[8] === 1'b1 || st[9] === 1'b1) cw_rail++;
    if (int'(fn) < cw_min) cw_min = int'(fn);
    if (int'(fn) > cw_max) cw_max = int'(fn);
    cw_sum += real'(fn);
  end
end

// cal_edge (R24): cold starts at integer channels (17.0 and 23.0, near both ends of the
// range) placed near each edge of the fine range of the band the search takes: the fine
// step at CE_FSTEP of typical (the ngspice model bench at ff: 0.25 to 0.5, where the fine
// range is little more than the band step) and fscale set so that the channel sits at fine
// CE_FINE or 255 - CE_FINE of its nearest band (about a third of a band step from its
// centre, so that the search takes that band); FINE_CFG written. The calibration fraction
// (1/8 of a channel, 61 to 110 codes here by the law, as the case prints it, `make bench` of
// 2026-12-21) lies outside that band's fine range on the channel's outer side. Each: the channel's fine code at the band taken within CE_NEAR of the edge
// aimed at (the stimulus), the calibration fraction in use (STATUS[13]), no cal_fail or
// other flag, lock within COLD_MAX on a right band, g at the lock flag within G_TOL of the
// model's right g, then cold_judged's checks over OBS. Prints the side the calibration ran
// on (fn in CALIBRATE against the channel's code) and the cycles at a rail in it.
localparam real CE_FSTEP = 0.3;
localparam int  CE_FINE  = 20;
localparam int  CE_NEAR  = 40;
task automatic case_cal_edge();
  real fcws[4], f, fs, g, gl, fine_ch, fine_up, fine_dn;
  int  tops[4], b, took, h0;
  string cw_txt;
  fcws[0] = 17.0;  tops[0] = 1;    // channel near fine 0 (the top of the band's range)
  fcws[1] = 17.0;  tops[1] = 0;    // near fine 255 (its bottom)
  fcws[2] = 23.0;  tops[2] = 1;
  fcws[3] = 23.0;  tops[3] = 0;
  for (int i = 0; i < 4; i++) begin
    f = fcws[i] * 250.0e6;
    setup_model(KD_TT, 1.0, 181 + i);
    b = band_nearest(f);
    m.fstep = CE_FSTEP;
    fs = f / m.f_of(b, tops[i] ? CE_FINE : 255 - CE_FINE);
    setup_model(KD_TT, fs, 181 + i);
    m.fstep = CE_FSTEP;
    m.retune();
    begin_sub($sformatf("fcw%.1f,fine%0d", fcws[i], tops[i] ? CE_FINE : 255 - CE_FINE));
    $display("info %s/%s: fscale %.5f, fine step %.3f of typical (%.3f MHz a code): %s",
             case_name, sub, fs, CE_FSTEP, m.fine_lsb(b, 128) / 1.0e6,
             $sformatf("nearest band %0d, fine %.1f there, fraction +1/8 at fine %.1f, %s",
                       band_nearest(f), fine_for(band_nearest(f), f),
                       fine_for(band_nearest(f), f + 31.25e6),
                       $sformatf("-1/8 at %.1f", fine_for(band_nearest(f), f - 31.25e6))));
    fine_ref_for(f);
    cw_n = 0;
    cw_rail = 0;
    cw_min = 999;
    cw_max = -1;
    cw_sum = 0.0;
    h0 = m.holds;
    cold_start(fcws[i], 0.0, COLD_MAX, took);
    gl = -1.0;
    if (took > 0) read_g(gl);
    fine_ch = fine_for(bd, f);
    fine_up = fine_for(bd, f + 31.25e6);
    fine_dn = fine_for(bd, f - 31.25e6);
    if (cw_n == 0) cw_txt = "no CALIBRATE seen";
    else
      cw_txt = $sformatf("CALIBRATE %0d cycles, fn %0d..%0d (mean %.1f: the fraction %s), %s",
                         cw_n, cw_min, cw_max, cw_sum / cw_n,
                         (cw_sum / cw_n < fine_ch) ? "above" : "below",
                         $sformatf("%0d cycles at a rail", cw_rail));
    $display("info %s/%s: band %0d taken: channel at fine %.1f, +1/8 at %.1f, -1/8 at %.1f; %s",
             case_name, sub, bd, fine_ch, fine_up, fine_dn, cw_txt);
    check(tops[i] ? (fine_ch <= real'(CE_NEAR)) : (fine_ch >= 255.0 - real'(CE_NEAR)),
          $sformatf("the channel at fine %.1f of band %0d, aimed within %0d of fine %0d", fine_ch,
                    bd, CE_NEAR, tops[i] ? 0 : 255));
    check(ever_calfrac, "the calibration fraction was never in use (STATUS[13])");
    check(band_right(bd, f, BAND_TOL),
          $sformatf("band %0d at FCW %.6f, nearest %0d", bd, fcws[i], band_nearest(f)));
    check(m.holds == h0, "hold: dh raised in the cold start");
    if (took > 0) begin
      check($abs(gl - m.g_right()) <= G_TOL * m.g_right(),
            $sformatf("g %.5f at the lock flag, right g %.5f (tolerance %.2f %%)", gl,
                      m.g_right(), 100.0 * G_TOL));
      $display("info %s/%s: g %.5f at the lock flag (right g %.5f, %+.3f %%)", case_name, sub,
               gl, m.g_right(), 100.0 * (gl / m.g_right() - 1.0));
    end
    judge_lock(took, COLD_MAX, $sformatf("cold start at FCW %.6f", fcws[i]), g);
    judge_flags("cal_edge", 0);
  end
endtask

// A relock judged by R25's rule (IRQ cleared before the write, so that irq and its flags
// show what the relock raises): lock within RELOCK_MAX, then relock_judge's checks; or else,
// by RELOCK_MAX + RL_SLACK cycles, rl_late (STATUS[25]), IRQ[4] and the irq pin, and the
// lock that may follow within COLD_MAX more cycles printed and, if it comes, judged. ok: the
// loop ended locked (a further relock can start from it).
localparam int RL_SLACK   = 8;    // cycles for the flag past the budget (RL_BUDGET, 248
                                  // cycles, the flag's register and the bench's read)
localparam int SILENT_MAX = RELOCK_MAX + RL_SLACK;
int rl_n = 0, rl_in = 0, rl_flagged = 0;
string rl_list = "";
task automatic relock_or_flag(input real fcw, input real g_before, input string what,
                              output bit ok, output real g);
  int          took, t2;
  bit          fell;
  logic [31:0] v;
  ok = 0;
  g = -1.0;
  wreg(A_IRQ, 32'hFFFF_FFFF);
  relock_go(fcw, RELOCK_MAX, took, fell);
  rl_n++;
  check(fell, $sformatf("%s: lock did not fall after the FCW write", what));
  if (took > 0) begin
    rl_in++;
    rl_list = {rl_list, $sformatf(" %0d", took)};
    $display("info %s/%s: %s: relock after %0d reference cycles (%.3f us), band %0d %s",
             case_name, sub, what, took, took * T_REF_NS / 1000.0, bd,
             $sformatf("(nearest %0d)", band_nearest(fcw * 250.0e6)));
    relock_judge(fcw, g_before, what, g);
    ok = 1;
    return;
  end
  repeat (RL_SLACK) @(posedge ref_clk);
  rreg(A_IRQ, v);
  #1.5;
  rl_list = {rl_list, " late"};
  $display("info %s/%s: %s: no lock within %0d cycles: state %0d, band %0d (nearest %0d), %s",
           case_name, sub, what, RELOCK_MAX, st[3:0], bd, band_nearest(fcw * 250.0e6),
           $sformatf("fn %0d, rl_late %b, IRQ[4] %b, irq %b", fn, st[25], v[4], irq));
  check(st[25] === 1'b1 && v[4] === 1'b1 && irq === 1'b1,
        $sformatf("%s: no lock within %0d cycles and not flagged (%s)", what, RELOCK_MAX,
                  $sformatf("rl_late %b, IRQ[4] %b, irq %b", st[25], v[4], irq)));
  if (st[25] === 1'b1 && v[4] === 1'b1 && irq === 1'b1) rl_flagged++;
  wait_lock(COLD_MAX, t2);
  if (t2 > 0) begin
    $display("info %s/%s: %s: lock %0d cycles after the flag's check, band %0d", case_name,
             sub, what, t2, bd);
    relock_judge(fcw, g_before, what, g);
    ok = 1;
  end else
    $display("info %s/%s: %s: no lock within %0d more cycles", case_name, sub, what,
             COLD_MAX);
endtask

task automatic silent_judge(input string what);
  check(silent_max <= SILENT_MAX,
        $sformatf("%s: %0d cycles in a row with no lock, lost, rl_late or failure flag %s",
                  what, silent_max, $sformatf("(limit %0d)", SILENT_MAX)));
  $display("info %s/%s: %s: longest run with no lock, lost or flag %0d cycles (limit %0d)",
           case_name, sub, what, silent_max, SILENT_MAX);
endtask

// relock_edge (R25): relocks of about 5 % from integer and fractional channels at both ends
// of 4.0 to 6.0 GHz (a cold start, then two relocks, typical model): 16.0 -> 16.8 -> 16.0,
// 16.3125 -> 17.128125 -> 16.3125, 24.0 -> 22.8 -> 23.94, 23.6875 -> 22.503125 -> 23.628281;
// and relocks whose first local count is off: 20.3125 -> 21.328125 with the counter's state
// moved by +12 and -12 DCO cycles (6 Johnson steps, 3.5 % of a 16-cycle count, more than a
// band step) RE_KICK reference cycles after fcnt_en rises (rufel_band's relock: a 7-cycle
// division, 4 + 4 settle edges, then the first 16-cycle window, which this lands in), and
// 20.0 -> 21.0 with the fine step at 0.5 of typical (FINE_CFG written) and fscale set so that
// 21.0 sits 0.07 % above its band's fine-128 frequency: the 16-cycle count (0.6 % a Johnson
// step) can read either side, and the band below's fine range tops out about 1 % under the
// channel. Each relock by relock_or_flag; in each sub-run from its first lock on, no silent
// state: never more than SILENT_MAX cycles in a row with no lock, no lost and no flag.
localparam int RE_KICK = 20;
task automatic re_chain(input real f0, input real f1, input real f2, input int kick);
  real g, g2;
  bit  ok;
  int  t;
  cold_judged(f0, 0.0, g);
  if (g <= 0.0) begin
    check(0, "relocks not run: no lock from the cold start to start them from");
    return;
  end
  silent_arm();
  if (kick != 0) begin
    fork
      begin
        relock_or_flag(f1, g, $sformatf("relock to FCW %.6f", f1), ok, g2);
      end
      begin
        t = 0;
        while (fcnt_en !== 1'b1 && t < 16) begin
          @(posedge ref_clk);
          t++;
        end
        check(fcnt_en === 1'b1, "count kick: fcnt_en never rose after the FCW write");
        if (fcnt_en === 1'b1) begin
          repeat (RE_KICK) @(posedge ref_clk);
          #1.7;
          m.fcnt_kick(kick);
          $display("info %s/%s: counter moved %+0d DCO cycles %0d cycles after fcnt_en rose %s",
                   case_name, sub, kick, RE_KICK, $sformatf("(state %0d, band %0d)", st[3:0],
                                                           bd));
        end
      end
    join
  end else
    relock_or_flag(f1, g, $sformatf("relock to FCW %.6f", f1), ok, g2);
  if (f2 > 0.0) begin
    if (ok) relock_or_flag(f2, g2, $sformatf("relock to FCW %.6f", f2), ok, g);
    else check(0, $sformatf("relock to FCW %.6f not run: no lock to start it from", f2));
  end
  silent_judge("relocks");
  silent_on = 0;
endtask

task automatic case_relock_edge();
  real f1, fs, f0s[4], f1s[4], f2s[4];
  int  b;
  rl_n = 0;
  rl_in = 0;
  rl_flagged = 0;
  rl_list = "";
  f0s = '{16.0, 16.3125, 24.0, 23.6875};
  f1s = '{16.8, 17.128125, 22.8, 22.503125};
  f2s = '{16.0, 16.3125, 23.94, 23.62828125};
  for (int i = 0; i < 4; i++) begin
    setup_model(KD_TT, 1.0, 191 + i);
    begin_sub($sformatf("fcw%.4f", f0s[i]));
    re_chain(f0s[i], f1s[i], f2s[i], 0);
    judge_flags("relock_edge", 0);
  end
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_TT, 1.0, 195 + i);
    begin_sub($sformatf("count%+0d", i == 0 ? 12 : -12));
    re_chain(20.3125, 21.328125, 0.0, i == 0 ? 12 : -12);
    judge_flags("relock_edge", 0);
  end
  f1 = 21.0 * 250.0e6;
  setup_model(KD_TT, 1.0, 197);
  b = band_nearest(f1);
  fs = f1 / (m.fc_of(b) * 1.0007);
  setup_model(KD_TT, fs, 197);
  m.fstep = 0.5;
  m.retune();
  begin_sub("wrong_side");
  $display("info %s/%s: fscale %.5f, fine step 0.5 of typical: 21.0 %+.3f %% from band %0d's %s",
           case_name, sub, fs, 100.0 * (f1 / m.fc_of(b) - 1.0), b,
           $sformatf("fine 128, %.2f %% above band %0d's fine 0; 20.0 at fine %.1f of band %0d",
                     100.0 * (f1 / m.f_of(b - 1, 0) - 1.0), b - 1,
                     fine_for(band_nearest(20.0 * 250.0e6), 20.0 * 250.0e6),
                     band_nearest(20.0 * 250.0e6)));
  fine_ref_for(f1);
  re_chain(20.0, 21.0, 0.0, 0);
  judge_flags("relock_edge", 0);
  end_sub();
  sub = "-";
  $display("info %s: %0d relocks, %0d locked within %0d cycles, %0d late and flagged; %s%s",
           case_name, rl_n, rl_in, RELOCK_MAX, rl_flagged, "cycles:", rl_list);
endtask

// drift_rail (R26): after lock, a slow ramp of the DCO's law (fscale) across the rail of the
// band's fine range, at DR_RATE a reference cycle (0.125 ppm: a quarter of what the TRACK
// integrator follows at most, 1/512 code of 1.32 MHz a cycle, so that the loop stays locked
// until the rail), from the locked point to DR_PAST (0.03 %) beyond the rail. The channel,
// 20.3125, is set by fscale at fine DR_FINE or 255 - DR_FINE of its nearest band (band 44)
// with the fine step at DR_FSTEP of typical (FINE_CFG written): 0.52 % from the rail, 1.15 %
// from the band's fine-128 frequency and 1.55 % from the next band's, so that the search takes
// it (the fine range, 1.25 band steps at this step, holds every channel in one band or two;
// at 0.3 of typical, as cal_edge, a channel past the rail is in no band's range, tried). The
// ramp runs towards the rail nearer the channel at the band the search took: 0.55 % in about
// 44,000 cycles (closed-loop bench, `make bench` of 2026-12-21: 43 CPU seconds for both).
// IRQ cleared before the ramp. Checks: lost flagged; the logic relocks by itself (STATUS[26]
// self and IRQ[5], irq up); lock again within DR_MAX cycles of the cycle where the law put
// the channel past the rail (the rail held RAIL_N = 64 updates, the relock's budget of 248
// cycles, and the lag of the integrator behind the law), then held over OBS cycles on the
// same channel (relock_judge: time error, frequency, a right band at the law of then, g
// unchanged); and no silent state from the first lock to the end (SILENT_MAX). The cold start
// is waited for up to 2*COLD_MAX cycles, so that a late one is a counted miss and the ramp
// still runs.
localparam real DR_RATE  = 0.125e-6;
localparam real DR_PAST  = 0.0003;
localparam int  DR_MAX   = 500;
localparam real DR_FSTEP = 0.5;
localparam int  DR_FINE  = 40;
task automatic case_drift_rail();
  real f, fs, fs0, fs_x, fs_end, g, g2, fine_ch, dir;
  int  b, bl, took, n_ramp, k_x, k_lost, k_self, k_lock, k, fell;
  logic [31:0] v;
  string way;
  f = 20.3125 * 250.0e6;
  for (int i = 0; i < 2; i++) begin
    setup_model(KD_TT, 1.0, 201 + i);
    b = band_nearest(f);
    m.fstep = DR_FSTEP;
    fs = f / m.f_of(b, i == 0 ? DR_FINE : 255 - DR_FINE);
    setup_model(KD_TT, fs, 201 + i);
    m.fstep = DR_FSTEP;
    m.retune();
    begin_sub($sformatf("fine%0d", i == 0 ? DR_FINE : 255 - DR_FINE));
    fine_ref_for(f);
    start_cold(20.3125, 0.0);
    wait_lock(2 * COLD_MAX, took);
    check(took > 0 && took <= COLD_MAX,
          $sformatf("cold start: lock after %0d cycles (limit %0d; -1: none in %0d)", took,
                    COLD_MAX, 2 * COLD_MAX));
    check(band_right(bd, f, BAND_TOL), $sformatf("band %0d at FCW 20.3125, nearest %0d", bd,
                                                 band_nearest(f)));
    g = -1.0;
    if (took > 0) judge_lock(took, 2 * COLD_MAX, "cold start at FCW 20.312500", g);
    if (g <= 0.0) begin
      check(0, "ramp not run: no lock from the cold start");
      judge_flags("drift_rail", 0);
      continue;
    end
    silent_arm();
    bl = bd;
    fine_ch = fine_for(bl, f);
    dir = (fine_ch < 128.0) ? -1.0 : 1.0;
    // the law's scale at which the channel leaves band bl's fine range (fine 0 going down,
    // 255 going up), and the ramp's end DR_PAST beyond it
    fs0  = m.fscale;
    fs_x = fs0 * f / m.f_of(bl, (dir < 0.0) ? 0 : 255);
    fs_end = fs_x * (1.0 + dir * DR_PAST);
    n_ramp = int'($ceil($abs(fs_end / fs0 - 1.0) / DR_RATE));
    if (dir < 0.0) way = "down";
    else way = "up";
    $display("info %s/%s: band %0d, channel at fine %.1f: ramp %s %.3f %% in %0d cycles %s",
             case_name, sub, bl, fine_ch, way,
             100.0 * $abs(fs_end / fs0 - 1.0), n_ramp,
             $sformatf("(%.3f ppm a cycle), past the rail after %.3f %%", DR_RATE * 1.0e6,
                       100.0 * $abs(fs_x / fs0 - 1.0)));
    wreg(A_IRQ, 32'hFFFF_FFFF);
    ever_lost = 0;
    ever_self = 0;
    k_x = -1;
    k_lost = -1;
    k_self = -1;
    k_lock = -1;
    fell = 0;
    for (k = 0; k < n_ramp + DR_MAX + RELOCK_MAX && k_lock < 0; k++) begin
      if (k <= n_ramp) begin
        m.fscale = fs0 * (1.0 + dir * DR_RATE * k);
        if ((dir < 0.0) ? (m.fscale < fs_end) : (m.fscale > fs_end)) m.fscale = fs_end;
        m.retune();
        if (k_x < 0 && ((dir < 0.0) ? (m.fscale <= fs_x) : (m.fscale >= fs_x))) k_x = k;
      end
      @(posedge ref_clk);
      #1.5;
      if (k_lost < 0 && ever_lost) k_lost = k;
      if (k_self < 0 && ever_self) k_self = k;
      if (lock !== 1'b1) fell = 1;
      else if (fell && k_self >= 0) k_lock = k;
      if (k_x >= 0 && k_lock < 0 && k - k_x > DR_MAX + RELOCK_MAX) break;
    end
    $display("info %s/%s: past the rail at cycle %0d of the ramp; lost at %0d, self at %0d, %s",
             case_name, sub, k_x, k_lost, k_self,
             $sformatf("lock again at %0d (%0d after the rail), band %0d (nearest %0d)", k_lock,
                       (k_lock >= 0 && k_x >= 0) ? k_lock - k_x : -1, bd,
                       band_nearest(f)));
    check(k_x >= 0, "the ramp never put the channel past the rail");
    check(k_lost >= 0, "lost never flagged through the ramp");
    check(k_self >= 0, "no relock by the logic itself (STATUS[26])");
    rreg(A_IRQ, v);
    check(v[5] === 1'b1 && irq === 1'b1, $sformatf("IRQ[5] %b, irq %b after the ramp", v[5], irq));
    check(k_lock >= 0 && k_x >= 0 && k_lock - k_x <= DR_MAX,
          $sformatf("no lock again within %0d cycles of the rail (lock at %0d, rail at %0d)",
                    DR_MAX, k_lock, k_x));
    if (k_lock >= 0) begin
      // the ramp's rest, if any, then the watch at the law's end
      while (k <= n_ramp) begin
        m.fscale = fs0 * (1.0 + dir * DR_RATE * k);
        if ((dir < 0.0) ? (m.fscale < fs_end) : (m.fscale > fs_end)) m.fscale = fs_end;
        m.retune();
        @(posedge ref_clk);
        k++;
      end
      relock_judge(20.3125, g, "after the drift", g2);
    end
    silent_judge("the drift");
    silent_on = 0;
    check(!st_x, "STATUS unknown");
    check(!ever_calfail && !ever_bandfail, "cal_fail or band_fail set");
  end
endtask

`include "measure.svh"

// fine_big (review L7): the start-up the datasheet gives (FCW, FINE_CFG = 14, CTRL), with the
// fine step 1.0 and 2.0 times the event model's typical 1.318 MHz a code at 5.08 GHz (kf 21 to
// 60 over these channels: r = 14/kf from 0.66 down to 0.23). The model bench's fit at the
// specification's 0.15 fF a net gives 1.27 MHz a code at tt and 2.16 MHz at ss at its 5 GHz
// band, against 0.86 and 1.40 at the doubled loads (signoff sim, 2026-12-23), so these two
// steps bracket 0.15 fF at tt and ss. Near an integer the loop locks on the calibration
// fraction, moves to the channel and acquires again (FCW 20 + 1/1024, 24.0, 24 - 1/1024,
// at the detector jitters 1.0, 1.2 and 0.716 ps); each is judged as a cold start (lock within
// 4 us, held, time error, frequency, g, flags) and then watched FB_HOLD cycles more with the
// lock held (no loss flagged in a loop whose time error stays bounded). Then two relocks of
// 5 %, written FB_WAIT cycles after a cold start's lock (20.3125 -> 19.345238 and 23.5 ->
// 22.380952), within 1 us, held. Seeds 271 on, fixed.
localparam int FB_HOLD = 2000;
localparam int FB_WAIT = 53;
task automatic fb_setup(input real fs, input real sg, input int sd);
  setup_model(KD_TT, 1.0, sd);
  m.sig_ps = sg;
  m.fstep  = fs;
  m.retune();
endtask
task automatic case_fine_big();
  real fs[2], fc[3], sg[3], rl0[2], rl1[2], g;
  bit  held;
  int  n, took;
  fs[0] = 1.0;  fs[1] = 2.0;
  fc[0] = 20.0 + 1.0 / 1024.0;  fc[1] = 24.0;  fc[2] = 24.0 - 1.0 / 1024.0;
  sg[0] = 1.0;  sg[1] = 1.2;  sg[2] = 0.716;
  rl0[0] = 20.3125;  rl1[0] = 20.3125 / 1.05;
  rl0[1] = 23.5;     rl1[1] = 23.5 / 1.05;
  n = 0;
  for (int i = 0; i < 2; i++)
    for (int j = 0; j < 3; j++) begin
      fb_setup(fs[i], sg[j], 271 + n);
      n++;
      begin_sub($sformatf("fstep%.1f,fcw%.6f,sig%.3f", fs[i], fc[j], sg[j]));
      wreg(A_FINE_CFG, 32'd14);
      cold_judged(fc[j], 0.0, g);
      if (g > 0.0) begin
        watch(FB_HOLD, held);
        check(held && !ever_lost, $sformatf("lock not held over %0d cycles more (lost %0d)",
                                            FB_HOLD, ever_lost));
        check(err_max <= ERR_MAX_PS, $sformatf("time error %.2f ps over %0d cycles more",
                                               err_max, FB_HOLD));
        $display("info %s/%s: %0d cycles more: held %0d, peak time error %.3f ps", case_name,
                 sub, FB_HOLD, held, err_max);
      end
      judge_flags("fine_big", 0);
    end
  for (int i = 0; i < 2; i++)
    for (int j = 0; j < 2; j++) begin
      fb_setup(fs[i], sg[j], 271 + n);
      n++;
      begin_sub($sformatf("fstep%.1f,relock%.4f->%.4f,sig%.3f", fs[i], rl0[j], rl1[j], sg[j]));
      wreg(A_FINE_CFG, 32'd14);
      cold_start(rl0[j], 0.0, COLD_MAX, took);
      check(took > 0, $sformatf("cold start at FCW %.6f: no lock within %0d cycles", rl0[j],
                                COLD_MAX));
      if (took > 0) begin
        repeat (FB_WAIT) @(posedge ref_clk);
        read_g(g);
        relock_to(rl1[j], g, $sformatf("relock %0d cycles after the lock", FB_WAIT));
      end
      judge_flags("fine_big relock", 0);
    end
endtask

task automatic run_case(input string name);
  // an if chain: Icarus mis-compares strings in a case statement
  if (name == "measure") case_measure();
  else if (name == "preset") case_preset();
  else if (name == "cold") case_cold();
  else if (name == "relock") case_relock();
  else if (name == "L1") case_l1();
  else if (name == "L2") case_l2();
  else if (name == "L3") case_l3();
  else if (name == "R2") case_r2();
  else if (name == "R2ends") case_r2ends();
  else if (name == "C1") case_c1();
  else if (name == "L4") case_l4();
  else if (name == "L5") case_l5();
  else if (name == "C3") case_c3();
  else if (name == "R5") case_r5();
  else if (name == "calfail") case_calfail();
  else if (name == "relock_slow") case_relock_slow();
  else if (name == "calfail_low") case_calfail_low();
  else if (name == "relock_phase") case_relock_phase();
  else if (name == "cal_edge") case_cal_edge();
  else if (name == "relock_edge") case_relock_edge();
  else if (name == "drift_rail") case_drift_rail();
  else if (name == "fine_big") case_fine_big();
  else begin
    sub = "-";
    check(0, "no such case");
  end
endtask
