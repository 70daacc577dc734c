// Unit bench of the lock detector (rufel_lockdet), review case L5, with the register
// defaults (LOCK_CFG and SEQ_CFG's reset values: quiet |S| <= 32 and T >= 20, loud |S| >= 56
// or T <= 8, lock after 2 quiet windows, loss after 3 loud ones; 64-decision window sliding
// every 16). Decision streams:
//   1. timing: the first verdict on the 64th decision after clear, then one every 16;
//      quiet_ok on the 80th decision of a quiet stream, not before;
//   2. a bang-bang loop in lock with noise (x <- x + 0.05 - 0.3*d, late = x + n > 0, n of sd
//      1, fixed seed) over 200,000 decisions, and pure coin flips over 200,000: no loss
//      verdict (loud_ok never 1), quiet_ok held at least 95 % (the loop) and 90 % (coin
//      flips: two windows in a row each quiet with probability 0.95) of the time;
//   3. a bang-bang limit cycle (late 1, 1, 0, 0, ...): quiet;
//   4. a slewing loop (late = 1 always): loss within 64 + 2*16 = 96 decisions, never quiet;
//   5. a loop held 5 % off frequency (phase +0.05 period a cycle, late in the half period
//      after the reference): runs of 10, balanced; loss on the third window wholly after the
//      jump (104 decisions), never quiet;
//   6. a railed loop 8 % off (beats, balanced decisions, rail set): loss, never quiet;
//   7. hysteresis: decisions biased to |S| about 40 (between 32 and 56, T about 24) after a
//      lock: neither verdict, so quiet_ok drops (no window quiet) and loud_ok stays 0;
//   8. clear drops both verdicts at once.
// Prints "failures = N" and "lockdet: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_lockdet;
  import rufel_pkg::*;

  logic clk = 1'b0;
  always #2.0 clk = ~clk;
  logic rst_n = 1'b0;
  logic clear = 1'b1, en = 1'b0, late = 1'b0, rail = 1'b0;
  logic quiet_ok, loud_ok, verdict;

  rufel_lockdet u (
      .clk, .rst_n, .clear, .en, .late, .rail,
      .q_s(RST_LOCK_CFG[5:0]), .q_t(RST_LOCK_CFG[21:16]), .l_s(RST_LOCK_CFG[13:8]),
      .l_t(RST_LOCK_CFG[29:24]), .n_lock(RST_SEQ_CFG[27:24]), .n_loss(RST_SEQ_CFG[31:28]),
      .quiet_ok, .loud_ok, .verdict
  );

  `include "tb_check.svh"

  // one decision: set after a falling edge, taken on the rising edge; counts after it
  int nq, nl, nv, nd;
  int first_q, first_l, first_v;
  task automatic dec(input bit l, input bit r);
    @(negedge clk);
    late = l;
    rail = r;
    en = 1'b1;
    @(posedge clk);
    #0.1;
    nd++;
    if (quiet_ok) begin nq++; if (first_q < 0) first_q = nd; end
    if (loud_ok) begin nl++; if (first_l < 0) first_l = nd; end
    if (verdict) begin nv++; if (first_v < 0) first_v = nd; end
  endtask

  task automatic restart();
    @(negedge clk);
    clear = 1'b1;
    en = 1'b0;
    rail = 1'b0;
    @(negedge clk);
    clear = 1'b0;
    nq = 0; nl = 0; nv = 0; nd = 0;
    first_q = -1; first_l = -1; first_v = -1;
  endtask

  task automatic counts_reset();
    nq = 0; nl = 0; nv = 0; nd = 0;
    first_q = -1; first_l = -1; first_v = -1;
  endtask

  int  seed = 7;
  real x, nz, ph;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // ---- 1 and 3. timing on a limit cycle ----
    restart();
    for (int i = 0; i < 200; i++) dec(i[1], 1'b0);
    check(first_v == 64, $sformatf("first verdict on decision %0d (64)", first_v));
    check(nv == 1 + (200 - 64) / 16, $sformatf("%0d verdicts in 200 decisions (9)", nv));
    check(first_q == 80, $sformatf("limit cycle: quiet_ok from decision %0d (80)", first_q));
    check(nl == 0, "limit cycle: no loss");

    // ---- 2. noisy bang-bang loop in lock, and coin flips ----
    restart();
    x = 0.0;
    for (int i = 0; i < 200000; i++) begin
      nz = real'($dist_normal(seed, 0, 1000)) / 1000.0;
      dec(x + nz > 0.0, 1'b0);
      x = x + 0.05 - 0.3 * ((x + nz > 0.0) ? 1.0 : -1.0);
    end
    check(nl == 0, $sformatf("noisy loop, 200000 decisions: loss verdicts on %0d", nl));
    check(nq > 190000, $sformatf("noisy loop: quiet_ok on %0d of 200000", nq));
    $display("info: noisy loop: quiet_ok on %0d of 200000 decisions, loud_ok on %0d", nq, nl);
    restart();
    for (int i = 0; i < 200000; i++) dec(($random(seed) & 1) == 1, 1'b0);
    check(nl == 0, $sformatf("coin flips, 200000 decisions: loss verdicts on %0d", nl));
    check(nq > 180000, $sformatf("coin flips: quiet_ok on %0d of 200000", nq));
    $display("info: coin flips: quiet_ok on %0d of 200000 decisions, loud_ok on %0d", nq, nl);

    // ---- 4. slewing ----
    restart();
    for (int i = 0; i < 300; i++) dec(1'b1, 1'b0);
    check(first_l > 0 && first_l <= 96 && nq == 0,
          $sformatf("slewing: loss from decision %0d (<= 96), quiet on %0d", first_l, nq));

    // ---- 5. held 5 % off after a lock ----
    restart();
    for (int i = 0; i < 200; i++) dec(i[1], 1'b0);
    check(quiet_ok, "locked before the jump");
    counts_reset();
    ph = 0.0;
    for (int i = 0; i < 300; i++) begin
      ph = ph + 0.05;
      ph = ph - $floor(ph);
      dec(ph < 0.5, 1'b0);
    end
    // loss on the third window wholly after the jump (T <= 8 needs a window of beats): the
    // jump after decision 200, windows judged every 16 decisions, the first such window
    // judged 72 decisions after the jump, the third 104
    check(first_l > 0 && first_l <= 104, $sformatf("5 %% off: loss from decision %0d (<= 104)",
                                                   first_l));
    check(!quiet_ok && loud_ok, "5 % off: loud, not quiet");
    $display("info: 5 %% off with the loop held: loss verdict %0d decisions after the jump",
             first_l);

    // ---- 6. railed, 8 % off ----
    restart();
    ph = 0.0;
    for (int i = 0; i < 300; i++) begin
      ph = ph + 0.08;
      ph = ph - $floor(ph);
      dec(ph < 0.5, 1'b1);
    end
    check(nq == 0 && loud_ok, $sformatf("railed 8 %% off: quiet on %0d, loud_ok %b", nq, loud_ok));

    // ---- 7. hysteresis ----
    restart();
    for (int i = 0; i < 200; i++) dec(i[1], 1'b0);
    counts_reset();
    // period 16: L E L E L E then ten L (late = 1 is L): S = 4*(3 - 13) = -40 a window,
    // T = 4*6 = 24
    for (int i = 0; i < 400; i++) dec((i % 16) >= 6 || (i % 2) == 0, 1'b0);
    check(nl == 0, $sformatf("biased decisions: loss verdicts on %0d (none)", nl));
    check(!quiet_ok, "biased decisions: no longer quiet");
    check(u.ws < -8'sd32 && u.ws > -8'sd56, $sformatf("the biased stream's S %0d (-33..-55)", u.ws));

    // ---- 8. clear ----
    restart();
    for (int i = 0; i < 200; i++) dec(1'b1, 1'b0);
    check(loud_ok, "loud before clear");
    @(negedge clk);
    clear = 1'b1;
    @(posedge clk);
    #0.1;
    check(!loud_ok && !quiet_ok, "clear drops both verdicts");
    clear = 1'b0;

    report("lockdet", 0);
  end

  initial begin
    #5ms;
    $display("FAIL: time-out");
    report("lockdet", 1);
  end

endmodule
