// Unit bench of the divider slips: rufel_slip (clk_ref, 4 ns) driving rufel_divctl (clk_div,
// 4.013 ns, free-running, so the two clocks slide through every phase). The bench drives en,
// update (every cycle), late and rail, and reads the ratio that leaves clk_div on each falling
// edge of div_r. Cases:
//   1. rule: en with rail and late = 1 held: the first slip (dn count up by one) on the 4th
//      update, then one every 10 (hold-off 6 + 4 equal decisions): 10 in 100 updates;
//      late = 0: the up count instead; decisions alternating, or no rail, or en low: none
//      in 100 updates; en low clears a run (3 equal decisions, en low, 1 more: no slip);
//   2. application, FCW 20 + 0 (59 updates late, 70 early: 6 and 7 slips): each dn slip
//      gives one edge of ratio 19, each up slip one
//      of 21, no other ratio than 19, 20, 21, and the sum of the ratios over the run is
//      20*N - dn + up (nothing lost or doubled across the clocks);
//   3. the top, FCW 24 + 1/2 (carries on every second edge, ratio 24 and 25): up slips give
//      25 or 26, never 27, and the sum is 24.5*N + up (review R22: a slip up may make 26);
//   4. the bottom, FCW 16 + 0: no dn slip is applied (15 would close the DTC's reset window,
//      R22): no ratio below 16, every request dropped, the sum 16*N;
//   5. realignment (R18): rl_req with x1 = 9.0 at FCW 20 gives one edge of ratio 9, then
//      dh_div rises RATIO_LAT + 1 (1, at rufel_divctl's default) falling edges after it, for one edge (this bench's
//      div_r runs on); at FCW 20 + 3/4 one edge of ratio 9 too.
// Prints "failures = N" and "slip: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_slip;
  import rufel_pkg::*;

  logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0;
  always #2.0 clk_ref = ~clk_ref;
  always #2.0065 clk_div = ~clk_div;

  logic        en = 1'b0, update = 1'b0, late = 1'b0, rail = 1'b0;
  logic [2:0]  dn_g, up_g;
  logic [20:0] fcw = {5'd20, 16'h0};
  logic [4:0]  ratio;
  logic [3:0]  s, df;
  logic [15:0] acc_out;

  rufel_slip u_slip (.clk(clk_ref), .rst_n, .en, .update, .late, .rail, .dn_g, .up_g);
  logic        rl_req = 1'b0, dh_div;
  rufel_divctl u_div (.clk_div, .rst_n, .fcw, .g(16'h4000), .slip_dn(dn_g), .slip_up(up_g),
                      .rl_req, .x1(14'd2304), .dh_div, .ratio, .s, .df, .acc_out);

  // ------------------------------------------------------------------ checking
  `include "tb_check.svh"

  function automatic int bin_of(input logic [2:0] gc);
    logic [2:0] b;
    b[2] = gc[2];
    b[1] = gc[2] ^ gc[1];
    b[0] = gc[2] ^ gc[1] ^ gc[0];
    return int'(b);
  endfunction

  // slips asked for since the last mark, from the gray counts (mod 8, read often enough)
  int ndn = 0, nup = 0, pdn = 0, pup = 0;
  always @(posedge clk_ref) begin
    #0.5;
    ndn += (bin_of(dn_g) - pdn + 8) % 8;
    nup += (bin_of(up_g) - pup + 8) % 8;
    pdn = bin_of(dn_g);
    pup = bin_of(up_g);
  end

  // ratios leaving clk_div (right after each falling edge)
  int  rsum = 0, nedge = 0, rmin = 99, rmax = 0, n_lo = 0, n_hi = 0;
  int  r_lo = 19, r_hi = 21;     // the slipped ratios of the case
  bit  counting = 0;
  always @(negedge clk_div) begin
    #0.5;
    if (counting) begin
      rsum += int'(ratio);
      nedge++;
      if (int'(ratio) < rmin) rmin = int'(ratio);
      if (int'(ratio) > rmax) rmax = int'(ratio);
      if (int'(ratio) == r_lo) n_lo++;
      if (int'(ratio) == r_hi) n_hi++;
    end
  end

  task automatic updates(input int n, input int mode);
    // mode 0: late held; 1: late alternating
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ref);
      update = 1'b1;
      if (mode == 1) late = ~late;
    end
  endtask

  task automatic mark();
    @(posedge clk_ref);
    #1;
    ndn = 0;
    nup = 0;
  endtask

  // the slips of the last run, once clk_div has taken them all (a few edges)
  task automatic settle_div();
    repeat (8) @(negedge clk_div);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // ---- 1. the rule ----
    en = 1'b1; rail = 1'b1; late = 1'b1;
    mark();
    begin : first
      int t;
      t = 0;
      while (ndn == 0 && t < 20) begin
        @(negedge clk_ref);
        update = 1'b1;
        t++;
        @(posedge clk_ref);
        #1;
      end
      check(ndn == 1 && t == 4, $sformatf("1: first slip after %0d updates (4), dn %0d", t, ndn));
    end
    mark();
    updates(100, 0);
    @(posedge clk_ref);
    #1;
    check(ndn == 10 && nup == 0, $sformatf("1: late held 100 updates: dn %0d (10), up %0d (0)",
                                           ndn, nup));
    late = 1'b0;
    updates(20, 0);   // the hold-off and the first run the other way
    mark();
    updates(100, 0);
    @(posedge clk_ref);
    #1;
    check(nup == 10 && ndn == 0, $sformatf("1: late = 0 held: up %0d (10), dn %0d (0)", nup, ndn));
    mark();
    updates(100, 1);
    @(posedge clk_ref);
    #1;
    check(ndn == 0 && nup == 0, $sformatf("1: decisions alternating: dn %0d up %0d (0, 0)", ndn,
                                          nup));
    late = 1'b1;
    rail = 1'b0;
    mark();
    updates(100, 0);
    @(posedge clk_ref);
    #1;
    check(ndn == 0 && nup == 0, $sformatf("1: no rail: dn %0d up %0d (0, 0)", ndn, nup));
    rail = 1'b1;
    en = 1'b0;
    mark();
    updates(100, 0);
    @(posedge clk_ref);
    #1;
    check(ndn == 0 && nup == 0, $sformatf("1: en low: dn %0d up %0d (0, 0)", ndn, nup));
    en = 1'b1;
    updates(3, 0);
    en = 1'b0;
    updates(1, 0);
    mark();
    en = 1'b1;
    updates(2, 0);
    @(posedge clk_ref);
    #1;
    check(ndn == 0, $sformatf("1: en low cleared the run of 3: dn %0d (0) three updates later",
                              ndn));
    en = 1'b0;
    update = 1'b0;
    settle_div();

    // ---- 2. application at FCW 20 + 0 ----
    begin : app
      int d0, u0;
      r_lo = 19; r_hi = 21;
      n_lo = 0; n_hi = 0; rsum = 0; nedge = 0; rmin = 99; rmax = 0;
      mark();
      counting = 1;
      en = 1'b1; rail = 1'b1; late = 1'b1;
      updates(60, 0);
      late = 1'b0;
      updates(70, 0);
      en = 1'b0;
      update = 1'b0;
      settle_div();
      counting = 0;
      d0 = ndn; u0 = nup;
      check(d0 == 6 && u0 == 7, $sformatf("2: slips asked dn %0d up %0d (6, 7)", d0, u0));
      check(n_lo == d0 && n_hi == u0 && rmin >= 19 && rmax <= 21,
            $sformatf("2: edges of ratio 19: %0d, 21: %0d (dn %0d, up %0d), ratios %0d..%0d",
                      n_lo, n_hi, d0, u0, rmin, rmax));
      check(rsum == 20 * nedge - d0 + u0,
            $sformatf("2: sum of %0d ratios %0d (20*N - dn + up = %0d)", nedge, rsum,
                      20 * nedge - d0 + u0));
    end

    // ---- 3. the top: FCW 24 + 1/2 ----
    fcw = {5'd24, 16'h8000};
    repeat (12) @(negedge clk_div);
    begin : top
      int u0;
      r_lo = 26; r_hi = 26;
      n_lo = 0; n_hi = 0; rsum = 0; nedge = 0; rmin = 99; rmax = 0;
      @(negedge clk_div);
      // start counting on an edge whose ratio just left: pairs of (24, 25) from here
      while (ratio != 5'd25) @(negedge clk_div);
      mark();
      counting = 1;
      en = 1'b1; rail = 1'b1; late = 1'b0;
      updates(60, 0);
      en = 1'b0;
      update = 1'b0;
      settle_div();
      // end on a carry edge so the MASH's share is exactly N/2
      while (ratio == 5'd24) @(negedge clk_div);
      #1;
      counting = 0;
      u0 = nup;
      check(u0 == 6, $sformatf("3: up slips asked %0d (6)", u0));
      check(rmax <= 26 && rmin >= 24,
            $sformatf("3: ratios %0d..%0d (24..26)", rmin, rmax));
      check(2 * rsum == 49 * nedge + 2 * u0 || 2 * rsum == 49 * nedge + 2 * u0 + 1
            || 2 * rsum == 49 * nedge + 2 * u0 - 1,
            $sformatf("3: sum of %0d ratios %0d (24.5*N + up = %.1f)", nedge, rsum,
                      24.5 * nedge + u0));
    end

    // ---- 4. the bottom: FCW 16 + 0 ----
    fcw = {5'd16, 16'h0};
    repeat (12) @(negedge clk_div);
    begin : bottom
      r_lo = 15; r_hi = 17;
      n_lo = 0; n_hi = 0; rsum = 0; nedge = 0; rmin = 99; rmax = 0;
      mark();
      counting = 1;
      en = 1'b1; rail = 1'b1; late = 1'b1;
      updates(60, 0);
      en = 1'b0;
      update = 1'b0;
      settle_div();
      counting = 0;
      check(ndn == 6 && n_lo == 0 && rmin == 16 && rmax == 16 && rsum == 16 * nedge,
            $sformatf("4: dn %0d asked, edges of 15: %0d (none), ratios %0d..%0d (16), sum %0d (16*N = %0d)",
                      ndn, n_lo, rmin, rmax, rsum, 16 * nedge));
    end

    // ---- 5. realignment: n1 once, then dh_div ----
    fcw = {5'd20, 16'h0};
    repeat (12) @(negedge clk_div);
    begin : align
      int k9, kdh, n9, ndh;
      n9 = 0; ndh = 0; k9 = -1; kdh = -1;
      rl_req = 1'b1;
      for (int k = 0; k < 12; k++) begin
        @(negedge clk_div);
        #0.5;
        if (ratio == 5'd9) begin n9++; k9 = k; end
        if (dh_div) begin ndh++; if (kdh < 0) kdh = k; end
      end
      rl_req = 1'b0;
      check(n9 == 1 && ndh == 1 && kdh == k9 + 1,
            $sformatf("5: edges of ratio 9: %0d (1), dh_div edges %0d (1), %0d edges after n1 (1)",
                      n9, ndh, kdh - k9));
    end
    repeat (12) @(negedge clk_div);
    fcw = {5'd20, 16'hC000};
    repeat (12) @(negedge clk_div);
    begin : align_frac
      int nlo, r1;
      nlo = 0; r1 = -1;
      rl_req = 1'b1;
      for (int k = 0; k < 12; k++) begin
        @(negedge clk_div);
        #0.5;
        if (ratio < 5'd16) begin nlo++; r1 = int'(ratio); end
      end
      rl_req = 1'b0;
      check(nlo == 1 && r1 == 9,
            $sformatf("5: FCW 20.75: %0d edges below 16 (1), ratio %0d (9, whatever the modulator's acc)",
                      nlo, r1));
    end

    report("slip", 0);
  end

  initial begin
    #200us;
    $display("FAIL: time-out");
    report("slip", 1);
  end

endmodule
