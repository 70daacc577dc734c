// Case "measure": short tests of what this bench measures and of the model it closes the
// loops around, each on a known answer tight enough to catch a factor of 2 or a swapped sign
// or edge, unequal values in both orders where a choice is made, and garbled inputs that
// must fail. Uses the second model (mt), whose inputs the bench drives.

// decisions of mt expected from its own DTC edges' time errors
int  exp_dec[0:1023];
bit  meas_on = 0;
int  dec_cmp = 0, dec_bad = 0, dec_late = 0, dec_early = 0;
always @(mt.n_dtc) begin
  int nr;
  if (meas_on && $abs(mt.err_ps) < 1000.0) begin
    nr = int'($floor(($realtime * 1000.0 - mt.t_ref_first) / 4000.0 + 0.5));
    if (nr >= 0 && nr < 1024) exp_dec[nr] = (mt.err_ps > mt.thr_ps) ? 1 : 0;
  end
end
always @(negedge t_ref) begin
  int nr;
  #0.1;
  nr = mt.n_ref - 1;
  if (meas_on && nr >= 0 && nr < 1024 && exp_dec[nr] >= 0) begin
    dec_cmp++;
    if (t_late !== ((exp_dec[nr] == 1) ? 1'b1 : 1'b0)) dec_bad++;
    if (exp_dec[nr] == 1) dec_late++;
    else dec_early++;
  end
end

// time of the next rising edge of mt's div_r, and of its dtc_out after it
task automatic mt_div_dtc(output real tdiv, output real tdtc);
  @(posedge t_div);
  tdiv = $realtime * 1000.0;
  @(posedge mt.dtc_out);
  tdtc = $realtime * 1000.0;
endtask

task automatic case_measure();
  real t0, t1, f, fc, tdco, td, tc, lat0, lat128, lat88, k;
  int  n0;
  bit  ok;

  sub = "time_err";
  // edges 3 reference periods after t0, 2.5 ps late, 2.5 ps early; one closer to edge 4
  check($abs(m.time_err(13002.5, 1000.0, 4000.0) - 2.5) < 1e-9, "time_err +2.5 ps");
  check($abs(m.time_err(12997.5, 1000.0, 4000.0) + 2.5) < 1e-9, "time_err -2.5 ps");
  check($abs(m.time_err(15100.0, 1000.0, 4000.0) + 1900.0) < 1e-9, "time_err nearest edge");

  sub = "aim_step";
  // the reference step that moves a time error e0 to e: (e0 - e) mod 4 ns, both orders
  check($abs(aim_step(1418.5, -1250.0) - 2668.5) < 1e-9, "aim_step 1418.5 -> -1250");
  check($abs(aim_step(-1500.0, 1500.0) - 1000.0) < 1e-9, "aim_step -1500 -> +1500");
  check($abs(aim_step(1500.0, -1500.0) - 3000.0) < 1e-9, "aim_step +1500 -> -1500");
  check($abs(aim_step(250.0, 250.0)) < 1e-9, "aim_step on the aim: no step");

  sub = "wrap_ps";
  // a time error wrapped to the nearest reference edge, both signs, and one left alone
  check($abs(wrap_ps(2500.0) + 1500.0) < 1e-9 && $abs(wrap_ps(-2100.0) - 1900.0) < 1e-9 &&
        $abs(wrap_ps(1999.0) - 1999.0) < 1e-9 && $abs(wrap_ps(-7750.0) - 250.0) < 1e-9,
        "wrap_ps 2500, -2100, 1999, -7750");

  sub = "f_off";
  // 20.3125 * 250 MHz = 5.078125 GHz: 5078.125 cycles in 1 us; 100 ppm more; none in 0 ns
  check($abs(f_off(5078.125, 1000.0, 20.3125)) < 1e-12, "f_off on the channel");
  check($abs(f_off(5078.125 * 1.0001, 1000.0, 20.3125) - 1.0e-4) < 1e-12, "f_off +100 ppm");
  check($abs(f_off(5078.125, 1000.0, 20.3125 * 1.0001) + 0.99990001e-4) < 1e-12,
        "f_off -100 ppm");
  check(f_off(5078.125, 0.0, 20.3125) == 1.0 && f_off(1.0, 1.0, 0.0) == 1.0,
        "f_off without a window or a channel");

  sub = "band_right";
  setup_model(KD_TT, 1.0, 1);
  fc = m.fc_of(20);
  check(band_right(20, fc, BAND_TOL) && !band_right(21, fc, BAND_TOL), "target on band 20");
  check(band_right(20, fc * 1.004, BAND_TOL) && !band_right(21, fc * 1.004, BAND_TOL),
        "target 0.4 % above band 20");
  check(band_right(21, m.fc_of(21) * 0.996, BAND_TOL) &&
        !band_right(20, m.fc_of(21) * 0.996, BAND_TOL), "target 0.4 % below band 21");
  check(band_nearest(fc * 1.004) == 20 && band_nearest(m.fc_of(21) * 0.996) == 21,
        "nearest band, both orders");
  begin : ft_mid
    real fm;
    fm = 0.5 * (m.fc_of(20) + m.fc_of(21));
    check(band_right(20, fm, BAND_TOL) && band_right(21, fm, BAND_TOL), "midway: both right");
  end
  check(!band_right(62, m.fc_of(63) * 0.999, BAND_TOL) &&
        !band_right(31, m.fc_of(32) * 1.001, BAND_TOL), "a band a step away is not right");

  sub = "law";
  // the four figures the law is solved for, back from it
  check($abs(m.f_of(0, 255) / 2.241e9 - 1.0) < 1e-6, "lowest 2.241 GHz (band 0, fine 255)");
  check($abs(m.f_of(63, 0) / 10.623e9 - 1.0) < 1e-6, "highest 10.623 GHz (band 63, fine 0)");
  check($abs(m.kdco(5.08e9) / 1.318e6 - 1.0) < 1e-6, "fine step 1.318 MHz at 5.08 GHz");
  check($abs(m.f_of(63, 0) / m.f_of(62, 0) - 1.053) < 1e-6, "band step 5.30 % at 62 to 63");
  // kdco against the law's own difference, at two bands (the f^2 law between them)
  for (int b = 10; b <= 50; b += 40) begin
    check($abs(m.kdco(m.fc_of(b)) / m.fine_lsb(b, 128) - 1.0) < 0.01,
          $sformatf("kdco %.4g Hz at band %0d, law's step %.4g Hz", m.kdco(m.fc_of(b)), b,
                    m.fine_lsb(b, 128)));
  end
  check(m.kdco(2.54e9) / m.kdco(5.08e9) > 0.2 && m.kdco(2.54e9) / m.kdco(5.08e9) < 0.3,
        "fine step about a quarter at half the frequency");
  check(m.f_of(20, 0) > m.f_of(20, 255), "a higher fine code lowers the frequency");
  check(m.f_of(21, 128) > m.f_of(20, 128), "a higher band raises the frequency");
  check($abs(m.g_right() * m.kdtc - 1.0) < 1e-12, "right g = 1/kdtc");
  // fine_for, the law's inverse: the codes back from the law's frequencies, at the typical
  // step and at half of it, where the same frequency lies twice as far from fine 128
  check($abs(fine_for(20, m.f_of(20, 37)) - 37.0) < 1e-6 &&
        $abs(fine_for(44, m.f_of(44, 230)) - 230.0) < 1e-6, "fine_for at fstep 1");
  begin : fine_half
    real fa;
    fa = m.f_of(30, 100);
    m.fstep = 0.5;
    check($abs(fine_for(30, fa) - 72.0) < 1e-6 && $abs(fine_for(30, m.f_of(30, 9)) - 9.0) < 1e-6,
          $sformatf("fine_for at fstep 0.5: %.4f (72), %.4f (9)", fine_for(30, fa),
                    fine_for(30, m.f_of(30, 9))));
    m.fstep = 1.0;
  end
  // the dco bench's other figures, which the fit does not use, by its own definitions (fine
  // 0 and 255 of each band): largest step (fine 0), least fine range in steps to the next
  // band, least overlap of adjacent fine ranges as a share of the lower band's; and every
  // step larger than the one below it (a constant load step)
  begin : bench_figures
    real stmax, stlo, rmin, ovmin, st, r, ov, hi0, lo0, hi1, lo1;
    int  bst;
    bit  rising;
    stmax = -1.0; stlo = 1.0; rmin = 1.0e9; ovmin = 1.0e9; bst = -1; rising = 1;
    for (int b = 0; b < 63; b++) begin
      hi0 = m.f_of(b, 0);
      lo0 = m.f_of(b, 255);
      hi1 = m.f_of(b + 1, 0);
      lo1 = m.f_of(b + 1, 255);
      st  = hi1 / hi0 - 1.0;
      if (st <= stlo && b > 0) rising = 0;
      stlo = st;
      if (st > stmax) begin
        stmax = st;
        bst = b;
      end
      r = (hi0 - lo0) / (hi1 - hi0);
      if (r < rmin) rmin = r;
      ov = 100.0 * (((hi1 < hi0) ? hi1 : hi0) - ((lo1 > lo0) ? lo1 : lo0)) / (hi0 - lo0);
      if (ov < ovmin) ovmin = ov;
    end
    $display("%s%s%s", $sformatf("info measure/law: P %.4f, C0 %.3f, RF %.5f, KT %.4f ps; ",
                                 m.P, m.C0, m.RF, m.KT),
             $sformatf("band step 0->1 %.2f %%, 31->32 %.2f %%, largest %.3f %% at %0d->%0d; ",
                       100.0 * (m.f_of(1, 0) / m.f_of(0, 0) - 1.0),
                       100.0 * (m.f_of(32, 0) / m.f_of(31, 0) - 1.0), 100.0 * stmax, bst,
                       bst + 1),
             $sformatf("least fine range %.3f band steps, least overlap %.1f %%", rmin, ovmin));
    check(bst == 62 && $abs(stmax - 0.053) < 1e-6 && rising,
          $sformatf("band steps: largest %.3f %% at %0d, rising with the band %0d",
                    100.0 * stmax, bst, rising));
    check($abs(rmin / 2.10 - 1.0) < 0.03,
          $sformatf("least fine range %.3f band steps, dco bench 2.10 (3 %%)", rmin));
    check($abs(ovmin - 59.0) < 2.5,
          $sformatf("least overlap %.1f %%, dco bench 59 %% (2.5 points)", ovmin));
  end

  sub = "inl";
  check(mt.load_inl("../../cases/closed_inl_garbled.txt") == 0, "garbled INL file accepted");
  check(mt.load_inl("../../cases/closed_inl_short.txt") == 0, "short INL file accepted");
  check(mt.load_inl("../../cases/no_such_file.txt") == 0, "missing INL file accepted");
  check(mt.inl[88] == 0.0 && mt.inl[40] == 0.0, "a refused INL file changed the table");

  // ---- mt running: DCO at band 32, fine 128; ratio 20; code 88 ----
  sub = "dco";
  mt.kdtc = 0.9;
  mt.sig_ps = 0.0;
  mt.seed = 5;
  mt.fcnt_mode = 1;
  mt.fcnt_c0 = 0;
  mt.start();
  t_den = 1'b1;
  t_ben = 1'b1;
  #200;
  n0 = mt.n_dco;
  wait (mt.n_dco == n0 + 1);
  t0 = $realtime * 1000.0;
  wait (mt.n_dco == n0 + 1001);
  t1 = $realtime * 1000.0;
  f = 1000.0 / (t1 - t0) * 1.0e12;
  check($abs(f / mt.f_of(32, 128) - 1.0) < 1e-6,
        $sformatf("DCO %.6g Hz from its edges, law %.6g Hz", f, mt.f_of(32, 128)));
  // fine 255: 127 LSBs lower, as the law gives it (the mean step over 128..255, which is
  // about 2 % below kdco at fine 128: the step goes as f^2)
  t_fn = 8'd255;
  #5;
  n0 = mt.n_dco;
  wait (mt.n_dco == n0 + 1);
  t0 = $realtime * 1000.0;
  wait (mt.n_dco == n0 + 1001);
  t1 = $realtime * 1000.0;
  k = (mt.f_of(32, 128) - 1000.0 / (t1 - t0) * 1.0e12) / 127.0;
  check($abs(k / ((mt.f_of(32, 128) - mt.f_of(32, 255)) / 127.0) - 1.0) < 1e-4,
        $sformatf("fine LSB %.6g Hz from the edges, law %.6g Hz", k,
                  (mt.f_of(32, 128) - mt.f_of(32, 255)) / 127.0));
  check(k / mt.kdco(mt.fc_of(32)) > 0.95 && k / mt.kdco(mt.fc_of(32)) < 1.0,
        $sformatf("mean fine LSB %.6g Hz from the edges, kdco at fine 128 %.6g Hz", k,
                  mt.kdco(mt.fc_of(32))));
  t_fn = 8'd128;
  #5;

  sub = "divider";
  tdco = 1.0e12 / mt.f_of(32, 128);
  @(posedge t_div);
  t0 = $realtime * 1000.0;
  @(posedge t_div);
  t1 = $realtime * 1000.0;
  check($abs((t1 - t0) - 20.0 * tdco) < 0.01,
        $sformatf("div_r interval %.3f ps at ratio 20, 20 Tdco %.3f ps", t1 - t0, 20.0 * tdco));
  // latency 0: a ratio set just after a div_r edge sets the interval that edge starts
  t_ratio = 5'd17;
  @(posedge t_div);
  t0 = $realtime * 1000.0;
  @(posedge t_div);
  t1 = $realtime * 1000.0;
  t_ratio = 5'd20;
  check($abs((t1 - t0) - 17.0 * tdco) < 0.01,
        $sformatf("interval after a ratio of 17: %.3f ps, 17 Tdco %.3f ps", t1 - t0,
                  17.0 * tdco));

  sub = "hold";
  // dh high over DCO edges 6 to 15 of an interval at ratio 20 (set at 5.5 Tdco, cleared at
  // 15.5): those ten edges do not count and the count is kept, so the interval is 30 Tdco;
  // div_r still falls at 3 Tdco and the DTC edge of that div_r edge keeps its latency at code
  // 88 (the PG and the DTC run on). Then edges 2 to 5 held (1.5 to 5.5 Tdco): div_r falls at
  // 7 Tdco (its count of 3 held too) and the interval is 24 Tdco.
  begin : hold_known
    real tf, tdt, lat, iv1;
    int  h0, e0;
    h0 = mt.holds;
    e0 = mt.held_n;
    mt.clear_div_stats();
    @(posedge t_div);
    t0 = $realtime * 1000.0;
    fork
      begin
        #(5.5 * tdco / 1000.0);
        t_dh = 1'b1;
        #(10.0 * tdco / 1000.0);
        t_dh = 1'b0;
      end
      begin
        @(negedge t_div);
        tf = $realtime * 1000.0;
      end
      begin
        @(posedge mt.dtc_out);
        tdt = $realtime * 1000.0;
      end
    join
    @(posedge t_div);
    t1 = $realtime * 1000.0;
    lat = 12.0 * tdco + 670.0 - 88.0 * tdco / 128.0 * 0.9;
    check($abs((t1 - t0) - 30.0 * tdco) < 0.01,
          $sformatf("interval %.3f ps with edges 6..15 held at ratio 20, 30 Tdco %.3f ps",
                    t1 - t0, 30.0 * tdco));
    check($abs((tf - t0) - 3.0 * tdco) < 0.01,
          $sformatf("div_r fell %.3f ps after its rise, 3 Tdco %.3f ps", tf - t0, 3.0 * tdco));
    check($abs((tdt - t0) - lat) < 0.01,
          $sformatf("DTC edge %.3f ps after div_r through the hold, latency %.3f ps", tdt - t0,
                    lat));
    check(mt.holds == h0 + 1 && mt.held_n == e0 + 10,
          $sformatf("%0d holds and %0d edges held counted, 1 and 10", mt.holds - h0,
                    mt.held_n - e0));
    iv1 = (t1 - t0) / tdco;
    t0 = t1;
    fork
      begin
        #(1.5 * tdco / 1000.0);
        t_dh = 1'b1;
        #(4.0 * tdco / 1000.0);
        t_dh = 1'b0;
      end
      begin
        @(negedge t_div);
        tf = $realtime * 1000.0;
      end
    join
    @(posedge t_div);
    t1 = $realtime * 1000.0;
    check($abs((tf - t0) - 7.0 * tdco) < 0.01 && $abs((t1 - t0) - 24.0 * tdco) < 0.01,
          $sformatf("edges 2..5 held: div_r fell at %.3f, next rise at %.3f ps (7 and 24 %s",
                    tf - t0, t1 - t0, $sformatf("Tdco: %.3f, %.3f ps)", 7.0 * tdco,
                                                 24.0 * tdco)));
    $display("info measure/hold: interval %.4f Tdco with 10 edges held, %.4f with 4 held %s",
             iv1, (t1 - t0) / tdco, "(ratio 20)");
    // the bench's ratio figures: both held intervals moved to hrat_hist with their periods
    // (24 and 30), the interval started at the last edge and the next (no hold) in rat_hist
    @(posedge t_div);
    check(mt.hrat_hist[20] == 2 && mt.rat_hist[20] == 2 && mt.hper_min == 24 &&
          mt.hper_max == 30 && mt.rat_x == 0,
          $sformatf("ratio figures: held %0d, unheld %0d at 20, held periods %0d..%0d %s",
                    mt.hrat_hist[20], mt.rat_hist[20], mt.hper_min, mt.hper_max,
                    "(2, 2, 24..30)"));
  end

  sub = "dtc";
  // code used on edge k+1 is the one sampled on edge k: set it, let two edges pass
  {t_s, t_df} = 8'd0;
  repeat (2) @(posedge t_div);
  mt_div_dtc(td, tc);
  lat0 = tc - td;
  {t_s, t_df} = 8'd128;
  repeat (2) @(posedge t_div);
  mt_div_dtc(td, tc);
  lat128 = tc - td;
  $display("info measure/dtc: Tdco %.3f ps, latency at code 0 %.3f ps, at code 128 %.3f ps",
           tdco, lat0, lat128);
  check($abs(lat0 - (12.0 * tdco + 140.0 + 530.0)) < 0.01,
        $sformatf("latency at code 0 %.3f ps, law %.3f ps", lat0, 12.0 * tdco + 670.0));
  check($abs((lat0 - lat128) - 0.9 * tdco) < 0.01,
        $sformatf("128 codes shorten the delay by %.3f ps, kdtc*Tdco %.3f ps", lat0 - lat128,
                  0.9 * tdco));
  // the code sampled on an edge serves the next edge, not its own
  {t_s, t_df} = 8'd0;
  @(posedge t_div);
  #0.01;
  {t_s, t_df} = 8'd128;
  mt_div_dtc(td, tc);
  ok = $abs((tc - td) - lat0) < 0.01;
  mt_div_dtc(td, tc);
  check(ok && $abs((tc - td) - lat128) < 0.01, "code latency: sampled on edge k, used on k+1");
  check(mt.load_inl("../../cases/closed_inl_bow.txt") == 1, "good INL file refused");
  check($abs(mt.inl[88] - 0.4) < 1e-9, $sformatf("INL at code 88 %.4f, file 0.4", mt.inl[88]));
  {t_s, t_df} = 8'd88;
  repeat (2) @(posedge t_div);
  mt_div_dtc(td, tc);
  lat88 = tc - td;
  check($abs(lat88 - (12.0 * tdco + 670.0 - 88.0 * tdco / 128.0 * 0.9 + 0.4)) < 0.01,
        $sformatf("latency at code 88 with INL %.3f ps", lat88));

  sub = "detector";
  // mt's DTC edges slip about 100 ps a reference period past the reference edges (DCO at
  // band 32 over ratio 20 is 243 MHz): every decision whose DTC edge lies within 1 ns of its
  // reference edge must read late = (error > threshold)
  for (int i = 0; i < 1024; i++) exp_dec[i] = -1;
  dec_cmp = 0;
  dec_bad = 0;
  meas_on = 1;
  repeat (400) @(posedge t_ref);
  meas_on = 0;
  check(dec_cmp >= 20 && dec_late >= 5 && dec_early >= 5,
        $sformatf("detector: %0d decisions compared (%0d late, %0d early)", dec_cmp, dec_late,
                  dec_early));
  $display("info measure/detector: %0d decisions compared (%0d late, %0d early), %0d wrong",
           dec_cmp, dec_late, dec_early, dec_bad);
  check(dec_bad == 0, $sformatf("detector: %0d of %0d decisions against the error's sign",
                                dec_bad, dec_cmp));

  sub = "fcnt";
  check(mt.johnson(0) == 12'h000 && mt.johnson(1) == 12'h001 && mt.johnson(12) == 12'hFFF &&
        mt.johnson(13) == 12'hFFE && mt.johnson(23) == 12'h800, "Johnson code");
  // free-running from 0: 100 DCO cycles are Johnson state 50 mod 24 = 2
  t_fen = 1'b0;
  #5;
  mt.fcnt_mode = 1;
  mt.fcnt_c0 = 0;
  mt.start();
  @(posedge t_div);
  n0 = mt.n_dco;
  t_fen = 1'b1;
  wait (mt.n_dco == n0 + 100);
  #0.001;
  check(t_jc == 12'h003, $sformatf("free-running: jc %h after 100 DCO cycles, 003", t_jc));
  // as the transistors: a restart at enable, two Johnson edges held at zero
  t_fen = 1'b0;
  #5;
  mt.fcnt_mode = 0;
  @(posedge t_div);
  n0 = mt.n_dco;
  t_fen = 1'b1;
  #0.001;
  ok = (t_jc == 12'h000);
  wait (mt.n_dco == n0 + 50);
  #0.001;
  check(ok && t_jc == 12'h800, $sformatf("restart: jc %h after 50 DCO cycles, 800", t_jc));
  t_fen = 1'b0;
  t_den = 1'b0;
  // a disturbed count (fcnt_kick): from 2 DCO cycles, +12 is state 7 (jc 07f), then -20 wraps
  // to 42 cycles, state 21 (jc e00)
  #5;
  mt.fc_cnt = 2;
  mt.fcnt_kick(12);
  #0.001;
  ok = (mt.fc_cnt == 14 && t_jc == 12'h07F);
  mt.fcnt_kick(-20);
  #0.001;
  check(ok && mt.fc_cnt == 42 && t_jc == 12'hE00,
        $sformatf("counter kicks +12, -20 from 2: %0d cycles, jc %h (42, e00)", mt.fc_cnt,
                  t_jc));

  sub = "ref_step";
  // a reference phase step of 1234.5 ps: one interval 5234.5 ps, then 4000 ps again, and the
  // time error measured against the stepped edges
  @(posedge t_ref);
  t0 = $realtime * 1000.0;
  #0.1;
  mt.ref_step(1234.5);
  @(posedge t_ref);
  t1 = $realtime * 1000.0;
  @(posedge t_ref);
  tc = $realtime * 1000.0;
  check($abs((t1 - t0) - 5234.5) < 0.01 && $abs((tc - t1) - 4000.0) < 0.01,
        $sformatf("reference intervals %.3f then %.3f ps after a 1234.5 ps step", t1 - t0,
                  tc - t1));
  check($abs(mt.time_err(tc + 3.0, mt.t_ref_first, 4000.0) - 3.0) < 1e-6,
        "time error against the stepped reference");
endtask
