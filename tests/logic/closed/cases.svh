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
// the time error bounded; g unchanged within G_TOL.
task automatic relock_to(input real fcw, input real g_before, input string what);
  int  took;
  bit  fell, held;
  real g;
  wreg(A_FCW, fcw_word(fcw));
  fcw_now = real'(fcw_word(fcw)) / 65536.0;
  fell = 0;
  took = -1;
  for (int i = 0; i < RELOCK_MAX; i++) begin
    @(posedge ref_clk);
    #0.5;
    if (lock !== 1'b1) fell = 1;
    else if (fell) begin
      took = i + 1;
      break;
    end
  end
  check(fell, $sformatf("%s: lock did not fall after the FCW write", what));
  check(took > 0, $sformatf("%s: no relock within %0d reference cycles (1 us)", what,
                            RELOCK_MAX));
  if (took <= 0) return;
  $display("info %s/%s: %s: relock after %0d reference cycles (%.3f us)", case_name, sub,
           what, took, took * T_REF_NS / 1000.0);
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

// A cold start judged in full; returns g (or -1).
task automatic cold_judged(input real fcw, input real g0, output real g);
  int took;
  cold_start(fcw, g0, COLD_MAX, took);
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

`include "measure.svh"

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
  else begin
    sub = "-";
    check(0, "no such case");
  end
endtask
