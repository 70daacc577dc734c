// RUFEL lock and loss-of-lock detector (clk_ref domain, rising edge), review case L5.
//
// Statistics of the decisions d = +1 (late = 0) / -1 (late = 1) over a window of the last
// 64 decisions, sliding every 16 (four blocks of 16):
//   S = sum of d                     a random walk: mean 0, sd 8. A loop in lock whose
//                                    integrator is still a frequency error e off (e below
//                                    the proportional step beta, so the phase is held) gives
//                                    a mean of 64*e/beta: |S| up to about 48 for a hundred
//                                    cycles after the gear shift at the TRACK gains, while
//                                    the time error stays within +-5 ps; a loop that can't
//                                    hold its phase (e >= beta: slewing) gives |S| near 64
//   T = number of sign changes       64 pairs, each a change with probability 1/2 when
//       (each decision against the   random: mean 32, sd 4; with a share p of one sign
//        one before it)              about 128*p*(1 - p) (T 12 at |S| 52); a slewing loop
//                                    almost never changes; a loop held 5 % off beats at
//                                    f_ref/20: runs of about 10 equal decisions, T about 6,
//                                    with S near 0
// quiet window: |S| <= q_s and T >= q_t and no integrator rail in it
// loud window:  |S| >= l_s or T <= l_t or a rail in it
// Reset values (LOCK_CFG, rufel_pkg): quiet |S| <= 32 (the frequency error at most half the
// proportional step) and T >= 20; loud |S| >= 56 (7 of 8 decisions one way: the phase is
// not held) or T <= 8 (a beat). The values before, quiet 16 and loud |S| >= 32 or T <= 12,
// flagged a loss in 50 of 1080 near-integer cold starts of the closed-loop bench's event
// model with FINE_CFG and the fine step 1 to 2 times its typical (the loop working off its
// residual frequency error after the shift, time error within +-5 ps) and put the lock flag
// late in 22 of them (doc/failures.md, Logic).
// quiet_ok: the last n_lock windows were quiet; loud_ok: the last n_loss windows were loud.
// Between the two lies the hysteresis: a window neither quiet nor loud clears both runs.
// A random walk makes a loud window with probability below 1e-9 at the reset values (|S| >=
// 56 is 7 sd; T <= 8 is 6 sd).
// The first verdict comes after 64 decisions, then one every 16.
// clear: drops the window and both runs (the caller clears while ACQUIRE runs). en: this
// edge's late is a decision of the loop (one a reference cycle).
// Reset: cleared.
`timescale 1ns / 1ps

module rufel_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       en,
    input  logic       late,
    input  logic       rail,      // the integrator clipped on this update
    input  logic [5:0] q_s,
    input  logic [5:0] q_t,
    input  logic [5:0] l_s,
    input  logic [5:0] l_t,
    input  logic [3:0] n_lock,
    input  logic [3:0] n_loss,
    output logic       quiet_ok,
    output logic       loud_ok,
    output logic       verdict    // a window was judged on this edge (pulse, for tests)
);

  // block in progress
  logic [3:0]        b_n;      // decisions in it, 0..15
  logic signed [5:0] b_s;      // -16..16
  logic [4:0]        b_t;      // 0..16
  logic              b_rail;
  logic              prev;     // last decision (late)
  logic              have_prev;
  // the last three whole blocks (with the block in progress, the window)
  logic signed [5:0] bs[3];
  logic [4:0]        bt[3];
  logic [2:0]        br;
  logic [2:0]        nblk;     // whole blocks held, up to 4
  logic [3:0]        qrun, lrun;

  logic signed [5:0] s_new;
  logic [4:0]        t_new;
  logic              chg;
  assign chg   = have_prev && (late != prev);
  assign s_new = late ? b_s - 6'sd1 : b_s + 6'sd1;
  assign t_new = b_t + {4'b0000, chg};

  // window over the blocks 1..3 held and the one just completed
  logic signed [7:0] ws;
  logic [6:0]        wt;
  logic              wr_any;
  logic [7:0]        ws_abs;
  assign ws = 8'(bs[0]) + 8'(bs[1]) + 8'(bs[2]) + 8'(s_new);
  assign wt = 7'(bt[0]) + 7'(bt[1]) + 7'(bt[2]) + 7'(t_new);
  assign wr_any = |br || b_rail || rail;
  assign ws_abs = ws[7] ? 8'(-ws) : 8'(ws);

  logic quiet, loud, judge;
  assign judge = en && !clear && (b_n == 4'd15) && (nblk >= 3'd3);
  assign quiet = (ws_abs <= {2'b00, q_s}) && (wt >= {1'b0, q_t}) && !wr_any;
  assign loud  = (ws_abs >= {2'b00, l_s}) || (wt <= {1'b0, l_t}) || wr_any;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b_n <= '0; b_s <= '0; b_t <= '0; b_rail <= 1'b0;
      prev <= 1'b0; have_prev <= 1'b0;
      for (int i = 0; i < 3; i++) begin bs[i] <= '0; bt[i] <= '0; end
      br <= '0; nblk <= '0; qrun <= '0; lrun <= '0;
      quiet_ok <= 1'b0; loud_ok <= 1'b0; verdict <= 1'b0;
    end else if (clear) begin
      b_n <= '0; b_s <= '0; b_t <= '0; b_rail <= 1'b0;
      have_prev <= 1'b0;
      br <= '0; nblk <= '0; qrun <= '0; lrun <= '0;
      quiet_ok <= 1'b0; loud_ok <= 1'b0; verdict <= 1'b0;
    end else begin
      verdict <= 1'b0;
      if (en) begin
        prev      <= late;
        have_prev <= 1'b1;
        if (b_n == 4'd15) begin
          // the block is whole: shift it in (bs[0] newest)
          bs[2] <= bs[1]; bs[1] <= bs[0]; bs[0] <= s_new;
          bt[2] <= bt[1]; bt[1] <= bt[0]; bt[0] <= t_new;
          br    <= {br[1:0], b_rail || rail};
          if (nblk != 3'd4) nblk <= nblk + 3'd1;
          b_n <= '0; b_s <= '0; b_t <= '0; b_rail <= 1'b0;
          if (judge) begin
            verdict <= 1'b1;
            qrun <= quiet ? ((qrun == 4'hF) ? qrun : qrun + 4'd1) : 4'd0;
            lrun <= (loud && !quiet) ? ((lrun == 4'hF) ? lrun : lrun + 4'd1) : 4'd0;
            quiet_ok <= quiet && ({1'b0, qrun} + 5'd1 >= {1'b0, n_lock});
            loud_ok  <= loud && !quiet && ({1'b0, lrun} + 5'd1 >= {1'b0, n_loss});
          end
        end else begin
          b_n    <= b_n + 4'd1;
          b_s    <= s_new;
          b_t    <= t_new;
          b_rail <= b_rail || rail;
        end
      end
    end
  end

endmodule
