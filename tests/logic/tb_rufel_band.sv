// Unit bench of the band search (rufel_band with its counter receiver rufel_jcnt), around a
// model of the DCO and of fcnt: the DCO runs at f(bd) (a table, 0.3 ns after bd changes);
// fcnt counts DCO cycles / 2 into a 12-stage Johnson code (jc0' = not jc11, jci' = jc(i-1)),
// restarted from zero 0.5 ns after fcnt_en rises, and shows a non-Johnson junk word while
// fcnt_en is low. The model is stepped every 0.1 ns, so the counter's phase against the
// reference runs through the cases. Directed cases (review cases R2, L3, L4, C4):
//   1. the Johnson decoder and the increment modulo 24, on every step and on wraps;
//   2. targets at band centres and between bands, two band tables (linear 3.2..9.5 GHz;
//      geometric 2.6 GHz * 1.024^b), FCW 16.0 .. 24.99: the band taken is the nearer of the
//      two that bracket the target (either, where the two are within 2 counts of a tie);
//   3. targets on the early search bands (32, 16, 48, 8, 40) and half a band beside them, at
//      four counter phases each (L3 and C4: a coarse early count read the wrong way must
//      be mended by the bracketing walk);
//   4. the DCO 40 % slower and 40 % faster than the table (R2): the band found still
//      brackets the target;
//   5. targets above the top band and below the bottom band (L4): fail, bd held at 63 / 0,
//      within a bounded number of cycles, no done; targets beyond an end band's fine-128
//      count but within its fine range (6.0 GHz at ss lies in band 63's): done, that band;
//   6. relock: a 5 % FCW step up and down from a found band: the nearer band, within the
//      cycle budget (8 + 2*(4 + 16) + 2 cycles);
//   6b. the relock's prediction with a steep slope (40 counts a band), up and down;
//   6c. a relock whose prediction lies more than REL_SPAN bands away runs the binary search
//      (review X2), and takes the nearer bracketing band;
//   9. law_load takes found, count and slope (none with a zero count), self_load found = bd
//      and the count 16*FCW rounded, nudge_up / nudge_dn move bd by one;
//   7. the 32-cycle count of the found band (RB_SEARCH) against the model's cycles;
//   7b. the fine step (R6): count at fine 0 minus count at fine 255 against the model (the
//      DCO slows 0.04 % a fine code here, and fn follows fine_code one edge late, as the
//      integrator's load makes it);
//   8. stop in the middle of a search.
// Prints "failures = N" and "band: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_band;
  import rufel_pkg::*;

  logic clk = 1'b0;
  always #2.0 clk = ~clk;                  // 250 MHz reference
  logic rst_n = 1'b0;

  logic        use_reg = 1'b0, park = 1'b0, go_cold = 1'b0, go_relock = 1'b0, stop = 1'b0;
  logic [5:0]  band = 6'd17;
  logic [20:0] fcw = 21'h14_0000;
  logic [3:0]  settle = 4'd4;
  logic [11:0] jc = 12'h0;
  logic [4:0]  inc;
  logic [5:0]  bd, found;
  logic        fcnt_en, busy, done, fail, slope_ok;
  logic [9:0]  c_found, slope, kf;
  logic        fine_meas = 1'b0, fine_on, kf_ok;
  logic        law_load = 1'b0, self_load = 1'b0, nudge_up = 1'b0, nudge_dn = 1'b0;
  logic [9:0]  law_c = 10'd0, law_slope = 10'd0;
  logic [7:0]  fine_code;

  rufel_jcnt u_j (.clk, .rst_n, .jc, .inc);
  rufel_band #(.BAND_RST(6'd17)) u_b (
      .clk, .rst_n, .use_reg, .band, .park, .go_cold, .go_relock, .stop, .fcw, .settle, .inc,
      .fine_meas, .law_load, .law_c, .law_slope, .self_load, .nudge_up, .nudge_dn,
      .fine_on, .fine_code, .kf, .kf_ok,
      .bd, .fcnt_en, .busy, .done, .fail, .slope_ok, .found, .c_found, .slope
  );

  // ------------------------------------------------------------------ checking
  `include "tb_check.svh"

  // ------------------------------------------------------------------ DCO and fcnt model
  int   table_kind = 0;   // 0 linear, 1 geometric
  real  fscale = 1.0;
  real  f_cur = 5.0;      // GHz
  real  cyc = 0.0;        // DCO cycles since the counter's restart

  function automatic real f_of(input int b);  // GHz
    if (table_kind == 0) return fscale * (3.2 + 0.1 * real'(b));
    return fscale * 2.6 * (1.024 ** real'(b));
  endfunction

  function automatic logic [11:0] johnson(input int k);  // step k of 0..23
    logic [11:0] c;
    for (int i = 0; i < 12; i++) c[i] = (k <= 12) ? (i < k) : (i >= k - 12);
    return c;
  endfunction

  // the fine code reaches fn one edge after rufel_band sets it (the integrator's load):
  // the DCO's fine dependence, -0.04 % a code from 128
  int fn_m = 128;
  always @(posedge clk) fn_m <= fine_on ? int'(fine_code) : 128;
  always @(bd or fn_m) begin
    #0.3;
    f_cur = f_of(int'(bd)) * (1.0 - 0.0004 * (real'(fn_m) - 128.0));
  end

  bit en_d = 1'b0;
  always @(posedge fcnt_en) begin
    #0.5;
    cyc = 0.0;
  end
  initial forever begin
    #0.1;
    cyc = cyc + f_cur * 0.1;
    if (fcnt_en) jc = johnson(int'($floor(cyc / 2.0)) % 24);
    else jc = 12'hA5A;
  end

  // ------------------------------------------------------------------ helpers
  int ncyc;
  task automatic pulse_cold();
    @(negedge clk);
    go_cold = 1'b1;
    @(negedge clk);
    go_cold = 1'b0;
  endtask
  task automatic pulse_relock();
    @(negedge clk);
    go_relock = 1'b1;
    @(negedge clk);
    go_relock = 1'b0;
  endtask
  // wait for done or fail; ncyc = cycles from the go edge
  task automatic wait_end(input int limit);
    ncyc = 1;
    while (!done && !fail && ncyc < limit) begin
      @(negedge clk);
      ncyc++;
    end
  endtask

  function automatic real ftgt(input logic [20:0] w);  // target, GHz
    return 0.25 * (real'(w) / 65536.0);
  endfunction

  // the bracketing pair in the model (lower band below the target, upper not), the nearer
  // of it, and whether the two are within 2 counts (32 cycles) of a tie
  int exp_lo, exp_hi, exp_b;
  bit exp_tie, exp_fail;
  task automatic expect_band(input real ft);
    real dl, dh;
    exp_fail = 1'b0;
    exp_lo = -1;
    for (int b = 0; b < 63; b++)
      if (f_of(b) < ft && f_of(b + 1) >= ft) exp_lo = b;
    if (exp_lo < 0) begin
      // beyond the end band at fine 128: within its fine range (fine 0 at 63, 255 at 0,
      // the model's 0.04 % a code) it is found, else fail
      exp_b = (f_of(0) >= ft) ? 0 : 63;
      exp_tie = 1'b0;
      exp_lo = exp_b;
      exp_hi = exp_b;
      exp_fail = (exp_b == 0) ? (ft < f_of(0) * (1.0 - 0.0004 * 127.0))
                              : (ft > f_of(63) * (1.0 + 0.0004 * 128.0));
      return;
    end
    exp_hi = exp_lo + 1;
    dl = ft - f_of(exp_lo);
    dh = f_of(exp_hi) - ft;
    exp_b = (dl < dh) ? exp_lo : exp_hi;
    // a 32-cycle count is 64 counts a GHz, each good to one count: within 3 counts of a tie
    exp_tie = ((dl - dh) < 3.0 / 64.0 && (dh - dl) < 3.0 / 64.0) ? 1'b1 : 1'b0;
  endtask

  task automatic cold(input logic [20:0] w, input real ph, input string tag);
    real ft;
    ft = ftgt(w);
    fcw = w;
    cyc = ph;
    expect_band(ft);
    pulse_cold();
    wait_end(3000);
    if (exp_fail) begin
      check(fail && !done && int'(bd) == exp_b && ncyc < 3000,
            $sformatf("%s: target %.4f GHz outside: fail %b done %b bd %0d (%0d) after %0d cycles",
                      tag, ft, fail, done, bd, exp_b, ncyc));
    end else begin
      check(done && !fail, $sformatf("%s: done %b fail %b after %0d cycles", tag, done, fail, ncyc));
      if (exp_tie)
        check(int'(bd) == exp_lo || int'(bd) == exp_hi,
              $sformatf("%s: target %.4f GHz: bd %0d, bracketing %0d/%0d (near a tie)", tag, ft,
                        bd, exp_lo, exp_hi));
      else
        check(int'(bd) == exp_b,
              $sformatf("%s: target %.4f GHz: bd %0d, expected %0d (%.4f / %.4f GHz)", tag, ft,
                        bd, exp_b, f_of(exp_lo), f_of(exp_hi)));
      check(found == bd && slope_ok, $sformatf("%s: found %0d slope_ok %b", tag, found, slope_ok));
    end
    @(negedge clk);
    check(!fcnt_en, $sformatf("%s: fcnt_en off after the search", tag));
  endtask

  // ------------------------------------------------------------------ the run
  int  nmax, nsum, ncase;
  real ft, cexp;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // ---- 1. decoder and increment: a counter stepped by hand ----
    begin : dec
      static int bad = 0;
      force u_j.s2 = 12'h0;
      force u_j.s3 = 12'h0;
      for (int k = 0; k < 24; k++) begin
        for (int d = 0; d < 24; d++) begin
          force u_j.s3 = johnson(k);
          force u_j.s2 = johnson((k + d) % 24);
          #0.01;
          if (int'(u_j.k3) != k) bad++;
          if ((u_j.d[5] ? int'(u_j.d) - 64 + 24 : int'(u_j.d)) != d) bad++;
        end
      end
      release u_j.s2;
      release u_j.s3;
      check(bad == 0, $sformatf("Johnson decode and increment mod 24 (%0d wrong of 1152)", bad));
      // the decoded step of each code, both halves of the wrap
      check(u_j.step_of(johnson(0)) == 5'd0 && u_j.step_of(johnson(12)) == 5'd12
            && u_j.step_of(johnson(13)) == 5'd13 && u_j.step_of(johnson(23)) == 5'd23,
            "Johnson steps 0, 12, 13, 23");
    end
    repeat (4) @(negedge clk);

    // ---- 2. band centres and between bands, two tables ----
    nmax = 0; nsum = 0; ncase = 0;
    for (int t = 0; t < 2; t++) begin
      table_kind = t;
      fscale = 1.0;
      for (int i = 0; i < 10; i++) begin
        // FCW 16.0 .. 24.99 in ten steps
        logic [20:0] w;
        w = 21'(longint'((16.0 + 0.999 * real'(i)) * 65536.0));
        cold(w, 0.37 * real'(i), $sformatf("table %0d FCW %.4f", t, real'(w) / 65536.0));
        if (ncyc > nmax) nmax = ncyc;
        nsum += ncyc; ncase++;
      end
    end
    $display("info: cold searches: %0d cases, longest %0d cycles, mean %0d", ncase, nmax,
             nsum / ncase);
    check(nmax <= 96 + 36 * 2 + 2, $sformatf("cold search within 170 cycles (longest %0d)", nmax));

    // ---- 3. targets on and beside the early search bands, eight counter phases ----
    table_kind = 0;
    fscale = 1.0;
    begin : early
      static int eb[5] = '{32, 16, 48, 8, 40};
      static real off[3] = '{0.0, 0.5, -0.5};
      for (int e = 0; e < 5; e++)
        for (int o = 0; o < 3; o++)
          for (int p = 0; p < 4; p++) begin
            logic [20:0] w;
            ft = f_of(eb[e]) + off[o] * 0.1 + 0.003;   // just off the exact tie
            w = 21'(longint'(ft / 0.25 * 65536.0));
            cold(w, 0.47 * real'(p) + 0.11, $sformatf("band %0d %+.1f, phase %0d", eb[e], off[o], p));
          end
    end

    // ---- 4. the DCO 40 % slow and 40 % fast (R2) ----
    table_kind = 1;
    begin : scale
      static real sc[2] = '{0.6, 1.4};
      for (int k = 0; k < 2; k++) begin
        fscale = sc[k];
        for (int i = 0; i < 5; i++) begin
          logic [20:0] w;
          w = 21'(longint'((16.2 + 2.1 * real'(i)) * 65536.0));
          // at x1.4 the top bands pass the counter's 12 GHz: the search never visits
          // them for these targets (band 32 is already above every one)
          cold(w, 0.9 * real'(i), $sformatf("DCO x%.1f FCW %.2f", sc[k], real'(w) / 65536.0));
        end
      end
    end

    // ---- 5. targets beyond the ends (L4) ----
    table_kind = 0;
    fscale = 1.0;
    cold(21'h18_FFFF, 0.3, "target 6.25 GHz, DCO to 9.5 GHz: reachable");
    fscale = 0.6;   // 1.92 .. 5.7 GHz: 24.99 * 250 MHz = 6.25 GHz is above the top band
    cold(21'h18_FD71, 0.3, "target above the top band");
    check(int'(bd) == 63, $sformatf("above the top band: bd held at 63 (%0d)", bd));
    repeat (50) @(negedge clk);
    check(int'(bd) == 63 && !busy && !fcnt_en, "above the top band: held, idle, no wrap");
    fscale = 1.3;   // 4.16 .. 12.35 GHz (the top bands are never visited here)
    cold(21'h0F_3333, 0.3, "target below the bottom band");   // 3.8 GHz, band 0 to 3.95
    check(int'(bd) == 0, $sformatf("below the bottom band: bd held at 0 (%0d)", bd));
    cold(21'h10_0000, 0.3, "target in the bottom band's fine range");   // 4.0 GHz
    fscale = 0.6;   // band 63: 5.70 GHz at fine 128, 5.99 at fine 0
    cold(21'h17_6666, 0.3, "target in the top band's fine range");      // 5.85 GHz

    // ---- 6. relock: 5 % steps from a found band ----
    table_kind = 1;
    fscale = 1.0;
    begin : rel
      static real f0[3] = '{19.3, 21.7, 17.05};
      static real st[3] = '{1.05, 0.95, 1.05};
      for (int k = 0; k < 3; k++) begin
        logic [20:0] w;
        w = 21'(longint'(f0[k] * 65536.0));
        cold(w, 0.2, $sformatf("relock start FCW %.3f", f0[k]));
        w = 21'(longint'(f0[k] * st[k] * 65536.0));
        fcw = w;
        ft = ftgt(w);
        expect_band(ft);
        pulse_relock();
        wait_end(400);
        check(done && !fail, $sformatf("relock to FCW %.3f: done %b fail %b", real'(w) / 65536.0,
                                       done, fail));
        // the first window waits 4 settle edges more (R25: the counter restarts)
        check(ncyc <= 8 + 2 * (4 + 16) + 4 + 2, $sformatf("relock: %0d cycles (<= 54)", ncyc));
        if (exp_tie) check(int'(bd) == exp_lo || int'(bd) == exp_hi,
                           $sformatf("relock: bd %0d, bracketing %0d/%0d", bd, exp_lo, exp_hi));
        else check(int'(bd) == exp_b, $sformatf("relock to %.4f GHz: bd %0d, expected %0d",
                                                ft, bd, exp_b));
        $display("info: relock FCW %.3f -> %.3f: band %0d -> %0d in %0d cycles", f0[k],
                 real'(w) / 65536.0, found, bd, ncyc);
      end
    end

    // ---- 6b. the relock's division with a steep band slope (40 counts a band) ----
    begin : steep
      static int cf[2] = '{200, 400};
      static logic [20:0] wf[2] = '{21'h13_0000, 21'h10_0000};  // 16*FCW = 304, 256
      static int bp_e[2] = '{23, 16};   // 20 + round(104/40), 20 - round(144/40)
      for (int k = 0; k < 2; k++) begin
        force u_b.slope = 10'd40;
        force u_b.c_found = 10'(cf[k]);
        force u_b.found = 6'd20;
        fcw = wf[k];
        pulse_relock();
        while (u_b.st != 3'd4) @(posedge clk);   // B_REL1: the predicted band is out
        #0.1;
        check(int'(bd) == bp_e[k], $sformatf("steep slope: predicted band %0d (%0d)", bd,
                                             bp_e[k]));
        stop = 1'b1;
        @(negedge clk);
        stop = 1'b0;
        release u_b.slope;
        release u_b.c_found;
        release u_b.found;
        @(negedge clk);
      end
    end

    // ---- 6c. a relock predicted more than REL_SPAN bands away runs the binary search (X2) ----
    begin : far
      logic [20:0] w;
      int b_first;
      table_kind = 1;
      fscale = 1.0;
      cold(21'h11_0000, 0.2, "far relock start FCW 17.0");
      w = 21'h18_0000;                  // FCW 24.0: 4.25 to 6.0 GHz, about 14 bands up
      fcw = w;
      ft = ftgt(w);
      expect_band(ft);
      pulse_relock();
      b_first = -1;
      ncyc = 1;
      while (!done && !fail && ncyc < 400) begin
        @(negedge clk);
        if (b_first < 0 && u_b.st != 4'd3) b_first = int'(bd);   // the first band after B_DIV
        ncyc++;
      end
      check(b_first == int'(BAND_FIRST), $sformatf("far relock: first band %0d, the search's %0d",
                                                   b_first, BAND_FIRST));
      check(done && !fail, $sformatf("far relock: done %b fail %b", done, fail));
      if (exp_tie) check(int'(bd) == exp_lo || int'(bd) == exp_hi,
                         $sformatf("far relock: bd %0d, bracketing %0d/%0d", bd, exp_lo, exp_hi));
      else check(int'(bd) == exp_b, $sformatf("far relock to %.4f GHz: bd %0d, expected %0d",
                                              ft, bd, exp_b));
      $display("info: far relock FCW 17.0 -> 24.0: band %0d in %0d cycles", bd, ncyc);
    end

    // ---- 7. the found band's count against the model ----
    table_kind = 0;
    fscale = 1.0;
    cold(21'h14_5000, 0.0, "count check FCW 20.3125");
    cexp = f_of(int'(found)) * 32.0 * 4.0 / 2.0;
    check(real'(c_found) > cexp - 1.5 && real'(c_found) < cexp + 1.5,
          $sformatf("count of band %0d over 32 cycles: %0d, model %.2f", found, c_found, cexp));
    check(real'(slope) > 0.1 * 64.0 - 2.5 && real'(slope) < 0.1 * 64.0 + 2.5,
          $sformatf("band slope %0d counts, model 6.4", slope));

    // ---- 7b. the fine step (R6): kf against the model ----
    fine_meas = 1'b1;
    cold(21'h14_5000, 0.0, "fine step FCW 20.3125");
    cexp = f_of(int'(found)) * 0.0004 * 255.0 * 64.0;
    check(kf_ok && real'(kf) > cexp - 1.5 && real'(kf) < cexp + 1.5,
          $sformatf("fine step of band %0d: kf %0d, model %.2f", found, kf, cexp));
    check(!fine_on, "fine_on off after the search");
    $display("info: fine step of band %0d: kf %0d counts (model %.2f) in %0d cycles", found,
             kf, cexp, ncyc);
    check(ncyc <= 170 + 2 * (5 + 32), $sformatf("the search with the fine step: %0d cycles", ncyc));
    fine_meas = 1'b0;

    // ---- 8. stop in the middle of a search: idle, fcnt_en off ----
    fcw = 21'h14_0000;
    pulse_cold();
    repeat (20) @(negedge clk);
    stop = 1'b1;
    @(negedge clk);
    stop = 1'b0;
    @(negedge clk);
    check(!busy && !fcnt_en, "stop: idle and fcnt_en 0");

    // ---- 9. the preset law, the relock from the current band, the nudges (R18, R25, R26) ----
    band = 6'd23;
    law_c = 10'd333;
    law_slope = 10'd7;
    @(negedge clk);
    law_load = 1'b1;
    @(negedge clk);
    law_load = 1'b0;
    check(found == 6'd23 && c_found == 10'd333 && slope == 10'd7 && slope_ok,
          $sformatf("law_load: found %0d, count %0d, slope %0d, slope_ok %b", found, c_found,
                    slope, slope_ok));
    law_c = 10'd0;
    @(negedge clk);
    law_load = 1'b1;
    @(negedge clk);
    law_load = 1'b0;
    check(!slope_ok, "law_load with a zero count: no slope");
    cold(21'h14_5000, 0.0, "self_load FCW 20.3125");
    fcw = 21'h14_5C00;                 // 20.359375: 16*FCW = 325.75
    @(negedge clk);
    self_load = 1'b1;
    @(negedge clk);
    self_load = 1'b0;
    check(found == bd && c_found == 10'd326,
          $sformatf("self_load: found %0d (bd %0d), count %0d (326)", found, bd, c_found));
    begin
      logic [5:0] b;
      b = bd;
      @(negedge clk);
      nudge_up = 1'b1;
      @(negedge clk);
      nudge_up = 1'b0;
      check(bd == b + 6'd1, $sformatf("nudge_up: bd %0d from %0d", bd, b));
      nudge_dn = 1'b1;
      @(negedge clk);
      nudge_dn = 1'b0;
      check(bd == b, $sformatf("nudge_dn: bd %0d back to %0d", bd, b));
    end

    report("band", 0);
  end

  initial begin
    #5ms;
    $display("FAIL: time-out");
    report("band", 1);
  end

endmodule
