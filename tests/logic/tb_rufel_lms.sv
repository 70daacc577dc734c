// Unit bench of the DTC gain LMS (rufel_lms), around a model of the loop in lock: divider
// edge j has the MASH-1 residue acc[j]; its DTC crossing is compared with reference edge j
// and the detector's decision is
//   late[j] = ( (g*gd - 1)*(acc[j] - 1/2) + n[j] > 0 )     (in DCO periods)
// with gd the DTC's true gain (g = 1/gd is right), g the LMS's output, n Gaussian noise of
// sd 0.01 (fixed seeds). As in lock with the default latencies, acc of edge j+3 reaches
// acc_div 0.8 ns after reference edge j (the falling edge of div_r that sends its code) and
// late[j] is set 2 ns after reference edge j (the detector's retiming), so PAIR_LAT = 3
// pairs each acc with its own decision. Three devices run side by side, each in its own loop
// with PAIR_LAT 3 (right), 2 and 4 (a neighbouring edge's decision). Cases:
//   1. FCW 20.3125, gd = 1/1.1: from g = 1.0 (below) and 1.3 (above), CALIBRATE mu 2^-8 for
//      256 updates, then TRACK mu 2^-14: g within 1 % and then 0.25 % of 1.1 (R1's sign, R7);
//   2. L1: mu 2^-14 alone from 1.08 and from 1.12: g reaches 1.1 within 0.3 % from both sides
//      (an update is about 2^-16, a quarter of g's LSB: the wide accumulator carries it);
//   3. L2: FCW 20.5 and 20.3125 from g = 1.1: the right pairing holds g within 1 % of 1.1,
//      the wrong ones run away (by more than 5 % or to a clamp);
//   4. clamps: gd = 1/1.5 drives g to 1.35 exactly and sets at_clamp, gd = 1/0.6 to 0.75;
//      g then stays; load clears it;
//   5. run = 0 freezes g; load takes g_load on the next edge;
//   6. the gear of mu (reset LMS_CFG 0x10060E66: slew at 2^-6, then 2^-7 for 8 updates,
//      2^-8 for 16, ... down to 2^-14), noise sd 0.005 (1 ps at 200 ps):
//      a. from 1.3 with g = 1.1 right: within 1 % after 128 updates (a fixed 2^-8 moves
//         g at most 2^-9 an update, 0.125 on average when the decisions follow the
//         residue: 0.2 takes about 200), the slew ended; within 0.25 % after 1500 more;
//      b. the stages: right after the slew mu 2^-7, still 2^-7 7 updates later, 2^-8 at 8,
//         still 2^-8 at 23, 2^-9 at 24 (stage k lasts 2^(LMS_CFG[7:5] + k - 1) updates);
//      c. a right g of 1.6 (beyond the top clamp) from 1.0: g at the clamp 1.35 and
//         at_clamp within 150 updates (a fixed 2^-8: about 360);
//      d. slew_wait held: the slew does not end in 300 updates at the right g; released:
//         it ends within 64;
//      e. 600 updates at the right g 1.1 (mu down to 2^-10 or below), then a right g of 1.5:
//         three blocks in a row that move g one way by more than half their reach put the
//         gear back in the slew within 200 updates, and g reaches the clamp within 300
//         more (the gear's 2^-11 alone would move g about 0.03 in those 300).
//   7. the balance gate and the end of learning (gear as in 6):
//      a. after the slew at the right g, the decisions forced one way (late = 1, a loop
//         whose phase sits off): within 16 updates `used` falls, then g and mu stay put
//         for 100 cycles; released, `used` rises again within 16;
//      b. the slew is not gated: from 1.3, decisions forced one way: g still moves;
//      c. settle (the lock flag rose) after 600 updates at the right g, then a right g of
//         1.5 as in 6e: the gear goes on (mu not changed by settle) but does not return to
//         the slew in 300 updates, and g stays below 1.2 (6e's slew reached the clamp);
//         a load clears it (6e's return to the slew works again).
// Prints "failures = N" and "lms: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_lms;
  import rufel_pkg::*;

  logic clk = 1'b0;
  always #2.0 clk = ~clk;
  logic rst_n = 1'b0;

  localparam int ND = 3;
  logic [15:0]   acc_div[ND];
  logic          late[ND];
  logic          load = 1'b1, run = 1'b0, mean_en = 1'b0;
  logic [GW-1:0] g_load = 16'h4000;
  logic [4:0]    mu_sh = 5'd8;   // cases 1-5: a fixed mu (mu0 = muf: the gear changes nothing)
  logic          gear = 1'b0;    // case 6: the reset LMS_CFG's gear (mu0 2^-6, stages of 16
                                 // updates doubling, down to 2^-14)
  logic [4:0]    mu0, muf;
  logic [2:0]    lsh;
  logic          slew_wait = 1'b0;
  logic [3:0]    mean_sh = 4'd6;
  logic [GW-1:0] g[ND];
  logic          at_clamp[ND];
  logic [4:0]    mu_now[ND];
  logic          slew[ND];
  logic          used[ND];
  logic          settle = 1'b0;
  int            force_late = -1;   // case 7: 0 or 1 forces every decision, -1 the model
  assign mu0 = gear ? RST_LMS_CFG[4:0] : mu_sh;
  assign lsh = gear ? RST_LMS_CFG[7:5] : 3'd0;
  assign muf = gear ? RST_LMS_CFG[12:8] : mu_sh;

  rufel_lms #(.PAIR_LAT(3)) u0 (.clk, .rst_n, .acc_div(acc_div[0]), .late(late[0]), .load,
      .g_load, .run, .mean_en, .slew_wait, .mu0_sh(mu0), .len_sh(lsh), .muf_sh(muf), .mean_sh,
      .settle, .g(g[0]), .at_clamp(at_clamp[0]), .mu_now(mu_now[0]), .slew(slew[0]),
      .used(used[0]));
  rufel_lms #(.PAIR_LAT(2)) u1 (.clk, .rst_n, .acc_div(acc_div[1]), .late(late[1]), .load,
      .g_load, .run, .mean_en, .slew_wait, .mu0_sh(mu0), .len_sh(lsh), .muf_sh(muf), .mean_sh,
      .settle, .g(g[1]), .at_clamp(at_clamp[1]), .mu_now(mu_now[1]), .slew(slew[1]),
      .used(used[1]));
  rufel_lms #(.PAIR_LAT(4)) u2 (.clk, .rst_n, .acc_div(acc_div[2]), .late(late[2]), .load,
      .g_load, .run, .mean_en, .slew_wait, .mu0_sh(mu0), .len_sh(lsh), .muf_sh(muf), .mean_sh,
      .settle, .g(g[2]), .at_clamp(at_clamp[2]), .mu_now(mu_now[2]), .slew(slew[2]),
      .used(used[2]));

  // ------------------------------------------------------------------ checking
  `include "tb_check.svh"

  // ------------------------------------------------------------------ loop model
  int  frac = 16'h5000;   // FCW fraction, Q0.16
  real gd = 1.0 / 1.1;
  real sd = 0.01;
  int  seed = 11;
  localparam int NA = 8;
  int  accq[NA];          // acc of edges n .. n+NA-1 (ring)
  int  n = 0;             // reference edge index
  int  acc_next = 0;      // MASH state

  function automatic real gq(input logic [GW-1:0] v);
    return real'(v) / 16384.0;
  endfunction

  // a new edge's acc into the ring: acc[j] for j = n + 3 when edge n passes
  task automatic mash_step();
    acc_next = (acc_next + frac) % 65536;
  endtask

  initial begin
    for (int d = 0; d < ND; d++) begin
      acc_div[d] = 16'h8000;
      late[d] = 1'b0;
    end
    for (int i = 0; i < NA; i++) accq[i] = 0;
  end

  always @(posedge clk) begin
    int a_n;
    real nz;
    n++;
    // acc of edge n + 3 leaves the divider side 0.8 ns after edge n
    mash_step();
    accq[(n + 3) % NA] = acc_next;
    a_n = accq[n % NA];
    #0.8;
    for (int d = 0; d < ND; d++) acc_div[d] = 16'(accq[(n + 3) % NA]);
    #1.2;
    // decision on edge n's crossing, with each device's own g
    for (int d = 0; d < ND; d++) begin
      nz = real'($dist_normal(seed, 0, 1000)) / 1000.0 * sd;
      late[d] = ((gq(g[d]) * gd - 1.0) * (real'(a_n) / 65536.0 - 0.5) + nz > 0.0);
      if (force_late >= 0) late[d] = (force_late == 1);
    end
  end

  // ------------------------------------------------------------------ helpers
  task automatic start(input logic [GW-1:0] g0, input int fr, input real g_true);
    @(negedge clk);
    load = 1'b1;
    g_load = g0;
    run = 1'b0;
    mean_en = 1'b0;
    frac = fr;
    gd = 1.0 / g_true;
    repeat (2) @(negedge clk);
    load = 1'b0;
    mean_en = 1'b1;
    repeat (8) @(negedge clk);   // the pipeline fills and the mean starts
    run = 1'b1;
  endtask

  task automatic cycles(input int k);
    repeat (k) @(negedge clk);
  endtask

  function automatic logic [GW-1:0] q14(input real v);
    return GW'(int'(v * 16384.0 + 0.5));
  endfunction

  // ------------------------------------------------------------------ the run
  real e;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // ---- 1. convergence from below and above, CALIBRATE then TRACK mu ----
    begin : conv
      static real g0s[2] = '{1.0, 1.3};
      for (int k = 0; k < 2; k++) begin
        mu_sh = 5'd8;
        start(q14(g0s[k]), 16'h5000, 1.1);
        cycles(256);
        e = gq(g[0]) / 1.1 - 1.0;
        check(e < 0.01 && e > -0.01,
              $sformatf("from %.2f: after 256 updates at mu 2^-8 g = %.5f (1.1 within 1 %%)",
                        g0s[k], gq(g[0])));
        $display("info: from g %.2f, FCW 20.3125: g %.5f after 256 updates at mu 2^-8", g0s[k],
                 gq(g[0]));
        mu_sh = 5'd14;
        cycles(4000);
        e = gq(g[0]) / 1.1 - 1.0;
        check(e < 0.0025 && e > -0.0025,
              $sformatf("from %.2f: then 4000 at mu 2^-14: g = %.5f (1.1 within 0.25 %%)",
                        g0s[k], gq(g[0])));
        $display("info: then g %.5f after 4000 updates at mu 2^-14", gq(g[0]));
      end
    end

    // ---- 2. L1: tiny steps from both sides ----
    begin : l1
      static real g0s[2] = '{1.08, 1.12};
      for (int k = 0; k < 2; k++) begin
        mu_sh = 5'd14;
        start(q14(g0s[k]), 16'h5000, 1.1);
        cycles(20000);
        e = gq(g[0]) / 1.1 - 1.0;
        check(e < 0.003 && e > -0.003,
              $sformatf("L1: from %.2f at mu 2^-14, 20000 updates: g = %.5f (1.1 within 0.3 %%)",
                        g0s[k], gq(g[0])));
        $display("info: L1 from g %.2f: g %.5f after 20000 updates at mu 2^-14", g0s[k],
                 gq(g[0]));
      end
    end

    // ---- 3. L2: the pairing ----
    begin : l2
      static int frs[2] = '{16'h8000, 16'h5000};
      for (int k = 0; k < 2; k++) begin
        mu_sh = 5'd8;
        start(q14(1.1), frs[k], 1.1);
        cycles(1500);
        e = gq(g[0]) / 1.1 - 1.0;
        check(e < 0.01 && e > -0.01 && !at_clamp[0],
              $sformatf("L2: frac %h, PAIR_LAT 3: g = %.5f holds at 1.1", frs[k], gq(g[0])));
        for (int d = 1; d < ND; d++) begin
          e = gq(g[d]) / 1.1 - 1.0;
          check(e > 0.05 || e < -0.05 || at_clamp[d],
                $sformatf("L2: frac %h, PAIR_LAT %0d: g = %.5f must run away", frs[k], d + 1,
                          gq(g[d])));
        end
        $display("info: L2 frac %h: g %.4f (PAIR_LAT 3), %.4f (2), %.4f (4)", frs[k], gq(g[0]),
                 gq(g[1]), gq(g[2]));
      end
    end

    // ---- 4. clamps ----
    mu_sh = 5'd6;
    start(q14(1.1), 16'h5000, 1.5);
    cycles(1500);
    check(at_clamp[0] && g[0] == G_MAX_Q, $sformatf("gd 1/1.5: g %h at_clamp %b (0x5666, 1)",
                                                    g[0], at_clamp[0]));
    cycles(200);
    check(g[0] == G_MAX_Q, "g stays at the top clamp");
    start(q14(1.1), 16'h5000, 0.6);
    check(!at_clamp[0], "load clears at_clamp");
    cycles(1500);
    check(at_clamp[0] && g[0] == G_MIN_Q, $sformatf("gd 1/0.6: g %h at_clamp %b (0x3000, 1)",
                                                    g[0], at_clamp[0]));

    // ---- 5. run = 0 freezes, load loads ----
    mu_sh = 5'd8;
    start(q14(1.0), 16'h5000, 1.1);
    cycles(20);
    @(negedge clk);
    run = 1'b0;
    @(negedge clk);
    e = gq(g[0]);
    cycles(100);
    check(gq(g[0]) == e, "run = 0: g frozen");
    g_load = 16'h4CCD;
    load = 1'b1;
    @(posedge clk);
    #0.1;
    check(g[0] == 16'h4CCD, $sformatf("load: g %h the next edge (4ccd)", g[0]));
    load = 1'b0;

    // ---- 6. the gear of mu ----
    gear = 1'b1;
    sd = 0.005;
    start(q14(1.3), 16'h5000, 1.1);
    cycles(128);
    e = gq(g[0]) / 1.1 - 1.0;
    check(e < 0.01 && e > -0.01 && !slew[0],
          $sformatf("6a: from 1.3, 128 updates of the gear: g %.5f (1.1 within 1 %%), slew %b (0)",
                    gq(g[0]), slew[0]));
    $display("info: 6a gear from 1.3: g %.5f after 128 updates, mu 2^-%0d", gq(g[0]), mu_now[0]);
    cycles(1500);
    e = gq(g[0]) / 1.1 - 1.0;
    check(e < 0.0025 && e > -0.0025,
          $sformatf("6a: then 1500 more: g %.5f (1.1 within 0.25 %%)", gq(g[0])));
    $display("info: 6a then g %.5f after 1500 more, mu 2^-%0d", gq(g[0]), mu_now[0]);
    // b. the stage lengths
    start(q14(1.1), 16'h5000, 1.1);
    begin : stg
      int t;
      t = 0;
      while (slew[0] && t < 400) begin
        @(posedge clk);
        #0.1;
        t++;
      end
      check(!slew[0] && mu_now[0] == 5'd7,
            $sformatf("6b: slew ended (%0d updates) and mu 2^-%0d (2^-7)", t, mu_now[0]));
      repeat (7) @(posedge clk);
      #0.1;
      check(mu_now[0] == 5'd7, $sformatf("6b: 7 updates later mu 2^-%0d (2^-7)", mu_now[0]));
      @(posedge clk);
      #0.1;
      check(mu_now[0] == 5'd8, $sformatf("6b: 8 updates later mu 2^-%0d (2^-8)", mu_now[0]));
      repeat (15) @(posedge clk);
      #0.1;
      check(mu_now[0] == 5'd8, $sformatf("6b: 23 updates later mu 2^-%0d (2^-8)", mu_now[0]));
      @(posedge clk);
      #0.1;
      check(mu_now[0] == 5'd9, $sformatf("6b: 24 updates later mu 2^-%0d (2^-9)", mu_now[0]));
    end
    // c. to the clamp
    start(q14(1.0), 16'h5000, 1.6);
    cycles(150);
    check(at_clamp[0] && g[0] == G_MAX_Q,
          $sformatf("6c: right g 1.6: g %h at_clamp %b within 150 updates (0x5666, 1)", g[0],
                    at_clamp[0]));
    // d. slew_wait
    slew_wait = 1'b1;
    start(q14(1.1), 16'h5000, 1.1);
    cycles(300);
    check(slew[0], "6d: slew_wait held 300 updates: still in the slew");
    slew_wait = 1'b0;
    cycles(64);
    check(!slew[0], "6d: released: the slew ended within 64 updates");
    // e. the right g moves far (1.1 to 1.5) once the gear is down: back to the slew, then
    // the clamp
    start(q14(1.1), 16'h5000, 1.1);
    cycles(600);
    check(!slew[0] && mu_now[0] >= 5'd10,
          $sformatf("6e: 600 updates at the right g: mu 2^-%0d (2^-10 or below), slew %b",
                    mu_now[0], slew[0]));
    gd = 1.0 / 1.5;
    begin : back
      int t;
      t = 0;
      while (!slew[0] && t < 200) begin
        @(posedge clk);
        #0.1;
        t++;
      end
      check(slew[0], $sformatf("6e: right g now 1.5: back to the slew within 200 updates (%0d)",
                               t));
      $display("info: 6e back to the slew %0d updates after the move", t);
    end
    cycles(300);
    check(at_clamp[0] && g[0] == G_MAX_Q,
          $sformatf("6e: then g %h at_clamp %b within 300 updates (0x5666, 1)", g[0],
                    at_clamp[0]));

    // ---- 7. the balance gate and the end of learning ----
    // a. one-sided decisions after the slew: no update, the gear frozen
    start(q14(1.1), 16'h5000, 1.1);
    begin : gate
      int t;
      logic [GW-1:0] g0;
      logic [4:0]    m0;
      t = 0;
      while (slew[0] && t < 400) begin
        @(posedge clk);
        #0.1;
        t++;
      end
      check(!slew[0], "7a: the slew ended at the right g");
      @(negedge clk);
      force_late = 1;
      cycles(16);
      check(!used[0], "7a: 16 one-sided decisions: used low");
      g0 = g[0];
      m0 = mu_now[0];
      t = 0;
      repeat (100) begin
        @(negedge clk);
        if (used[0] || g[0] != g0 || mu_now[0] != m0) t++;
      end
      check(t == 0, $sformatf("7a: 100 one-sided decisions: %0d cycles with an update, a g or a mu move (0)",
                              t));
      force_late = -1;
      t = 0;
      while (!used[0] && t < 40) begin
        @(negedge clk);
        t++;
      end
      check(used[0] && t <= 16, $sformatf("7a: released: used again after %0d cycles (<= 16)", t));
    end
    // b. the slew is not gated
    start(q14(1.3), 16'h5000, 1.1);
    @(negedge clk);
    force_late = 1;
    cycles(20);
    begin : slewgate
      logic [GW-1:0] g0;
      int nmv;
      g0 = g[0];
      nmv = 0;
      repeat (16) begin
        @(negedge clk);
        if (g[0] != g0) nmv++;
        g0 = g[0];
      end
      check(slew[0] && !used[0] && nmv >= 8,
            $sformatf("7b: in the slew with one-sided decisions g moved on %0d of 16 cycles (>= 8), slew %b, used %b",
                      nmv, slew[0], used[0]));
    end
    force_late = -1;
    // c. settle: no return to the slew
    start(q14(1.1), 16'h5000, 1.1);
    cycles(600);
    begin : settleit
      int t;
      logic [4:0] m0;
      m0 = mu_now[0];
      @(negedge clk);
      settle = 1'b1;
      @(negedge clk);
      settle = 1'b0;
      check(!slew[0] && mu_now[0] >= m0,
            $sformatf("7c: settle: mu 2^-%0d (2^-%0d or below), slew %b (0)", mu_now[0], m0,
                      slew[0]));
      gd = 1.0 / 1.5;
      t = 0;
      repeat (300) begin
        @(negedge clk);
        if (slew[0]) t++;
      end
      check(t == 0 && gq(g[0]) < 1.2 && !at_clamp[0],
            $sformatf("7c: right g 1.5 after settle: %0d cycles in the slew (0), g %.5f (< 1.2)",
                      t, gq(g[0])));
    end
    // a load clears it: back to the slew as in 6e
    start(q14(1.1), 16'h5000, 1.1);
    cycles(600);
    gd = 1.0 / 1.5;
    cycles(200);
    check(slew[0] || at_clamp[0], "7c: after a load, a right g of 1.5 puts the gear back in the slew");
    gear = 1'b0;
    sd = 0.01;

    report("lms", 0);
  end

  initial begin
    #2ms;
    $display("FAIL: time-out");
    report("lms", 1);
  end

endmodule
