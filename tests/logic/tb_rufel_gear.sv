// RUFEL gear shift unit bench (Icarus): rufel_gear alone, decisions driven by the bench.
// Gains ACQ 64 / 8 codes, TRACK 1/16 / 1/512 code (the register map's reset values), stage
// length 6. Cases (each fails without the rule it names):
//   A. reset and clear: TRACK gains, busy 0; start: stage 0 with the ACQUIRE gains
//   B. stage 0 is held through a slewing run (all decisions late) however long, and left on
//      the first update whose last 8 decisions are balanced (|S| <= 2, T >= 2), not before
//   C. stages 1..9 halve beta and alpha, each after 6 updates of alternating decisions;
//      the tail (stages 10 and 11, where halving would bring beta to 1/16) lasts 18
//      updates a stage, holds beta at twice the TRACK value (1/8) and only alpha halves;
//      after stage 11 the TRACK gains, busy 0: 6*9 + 18*2 updates after stage 1
//   D. a stage is held while |S| > 4 over the last 8 decisions (6 of them equal)
//   E. 8 equal decisions in a stage before the tail step back one stage; not in the tail
//   F. no update (hold): nothing moves
//   G. a tail stage held more than 63 updates (its update count saturates at 63) still
//      steps once its last 8 decisions are balanced
// Prints "FAIL ..." a failed check, "failures = N" and "gear: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_gear;
  import rufel_pkg::*;

  logic          clk = 1'b0, rst_n = 1'b0, start = 1'b0, clear = 1'b0, update = 1'b0;
  logic          late = 1'b0;
  logic [IW-1:0] acq_beta = RST_ACQ_BETA, acq_alpha = RST_ACQ_ALPHA;
  logic [IW-1:0] beta_trk = RST_TRK_BETA, trk_alpha = RST_TRK_ALPHA;
  logic [3:0]    len = 4'd6;
  logic [IW-1:0] beta, alpha;
  logic [3:0]    k;
  logic          tail, busy;

  rufel_gear dut (
      .clk, .rst_n, .start, .clear, .update, .late, .acq_beta, .acq_alpha, .beta_trk,
      .trk_alpha, .len, .beta, .alpha, .k, .tail, .busy
  );

  always #2 clk = ~clk;

  `include "tb_check.svh"

  // one update with decision l (set before the rising edge, as the PI samples late)
  task automatic upd(input bit l);
    @(negedge clk);
    late   = l;
    update = 1'b1;
    @(posedge clk);
    #0.1;
    update = 1'b0;
  endtask

  task automatic do_start();
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    #0.1;
    start = 1'b0;
  endtask

  // stage k's gains from the register values: beta no lower than twice the TRACK value
  function automatic bit gains_are(input int kk);
    logic [IW-1:0] b, a;
    b = acq_beta >> kk;
    a = acq_alpha >> kk;
    if (b <= 2 * beta_trk) b = 2 * beta_trk;
    return (beta == b) && (alpha == a) && (tail == ((acq_beta >> kk) <= beta_trk));
  endfunction

  int n;

  initial begin
    // ---- A ----
    #5 rst_n = 1'b1;
    @(posedge clk);
    #0.1;
    check(!busy && beta == beta_trk && alpha == trk_alpha, "A: reset: TRACK gains, not busy");
    do_start();
    check(busy && k == 4'd0 && beta == acq_beta && alpha == acq_alpha,
          $sformatf("A: start: stage 0, ACQUIRE gains (k %0d busy %b)", k, busy));

    // ---- B: 40 late decisions: still stage 0; then alternate: leaves when balanced ----
    for (int i = 0; i < 40; i++) upd(1'b1);
    check(k == 4'd0 && busy, $sformatf("B: stage 0 held through 40 equal decisions (k %0d)", k));
    n = 0;
    while (k == 4'd0 && n < 20) begin
      upd(n[0]);   // 0,1,0,1,...: early first
      n++;
    end
    // after m alternating updates the last 8 hold 8-m late (run) plus m alternating:
    // n_late = (8 - m) + floor(m/2) in 3..5 first at m = 5 (n_late 5, T = 5)
    check(n == 5, $sformatf("B: stage 0 left after %0d alternating decisions (5)", n));
    check(k == 4'd1 && gains_are(1), $sformatf("B: stage 1 gains (k %0d)", k));

    // ---- C: alternate on: stages every 6 updates, tail 18, then TRACK ----
    n = 0;
    while (busy && n < 400) begin
      upd(n[0]);
      n++;
      if (busy && !gains_are(int'(k))) begin
        check(0, $sformatf("C: stage %0d gains beta %h alpha %h", k, beta, alpha));
        break;
      end
    end
    // stage 1 started above; stages 1..9 (beta 32 .. 1/8) 6 updates each, stages 10 and
    // 11 (halved beta 1/16 and 1/32: held at 1/8) are the tail at 18 each
    check(!busy && n == 6 * 9 + 18 * 2,
          $sformatf("C: TRACK gains after %0d updates from stage 1 (%0d)", n, 6 * 9 + 18 * 2));
    check(beta == beta_trk && alpha == trk_alpha, "C: TRACK gains at the end");
    check(k == 4'd12, $sformatf("C: last stage index %0d (12)", k));

    // ---- D: held while |S| > 4 ----
    do_start();
    for (int i = 0; i < 8; i++) upd(i[0]);     // balanced: stage 0 left on update 8
    check(k == 4'd1, $sformatf("D: stage 1 after a balanced block (k %0d)", k));
    for (int i = 0; i < 5; i++) upd(1'b1);      // 5 late after ...,1,0,1: n_late 6 ...
    upd(1'b1);                                  // 6th update: window n_late 7 (|S| 6)
    check(k == 4'd1, $sformatf("D: stage held with |S| 6 after 6 updates (k %0d)", k));
    upd(1'b0);                                  // window 1,1,1,1,1,1,0 +1 older: n_late 6
    upd(1'b0);                                  // n_late 6 -> |S| 4: steps
    check(k == 4'd2, $sformatf("D: stage steps once |S| <= 4 (k %0d)", k));

    // ---- E: 8 equal decisions step back (before the tail), not in the tail ----
    for (int i = 0; i < 8; i++) upd(1'b0);
    check(k == 4'd1, $sformatf("E: 8 equal decisions step back to stage 1 (k %0d)", k));
    // drive to the tail: alternate until k = 10 (beta at the floor)
    n = 0;
    while (k != 4'd10 && n < 200) begin
      upd(n[0]);
      n++;
    end
    check(k == 4'd10 && tail && beta == 2 * beta_trk,
          $sformatf("E: tail stage 10 reached, beta twice the TRACK value (k %0d, beta %h)", k,
                    beta));
    for (int i = 0; i < 12; i++) upd(1'b1);
    check(k == 4'd10, $sformatf("E: no step back in the tail (k %0d)", k));

    // ---- G: held 70 updates more (one-sided), then balanced: steps ----
    for (int i = 0; i < 70; i++) upd(1'b1);
    check(k == 4'd10, $sformatf("G: tail stage held through 82 one-sided updates (k %0d)", k));
    n = 0;
    while (k == 4'd10 && n < 20) begin
      upd(n[0]);
      n++;
    end
    // the last 8 hold 8-m late plus m alternating (as in B): balanced (|S| <= 4) at m = 3
    check(k == 4'd11 && n == 3,
          $sformatf("G: tail stage left after %0d balanced updates past 63 (k %0d; 3)", n, k));

    // ---- F: no update: nothing moves; clear: TRACK gains ----
    repeat (50) @(posedge clk);
    check(k == 4'd11 && busy, "F: no update, no change");
    @(negedge clk);
    clear = 1'b1;
    @(posedge clk);
    #0.1;
    clear = 1'b0;
    check(!busy && k == 4'd0 && beta == beta_trk && alpha == trk_alpha, "F: clear");

    report("gear", 0);
  end

  initial begin
    #1ms;
    $display("FAIL: time-out");
    report("gear", 1);
  end

endmodule
