// RUFEL DTC gain LMS (clk_ref domain, rising edge), on the detector's own decisions:
//
//   g <- g - mu*(2*late - 1)*(acc - mean(acc))       mu = 2^-mu_now (the gear, below)
//
// (review cases R1, L1, L2, R5). With g too small the DTC under-corrects, edges of large acc
// come early, the reference lags them (late = 0) and g rises; the sign does not depend on
// the DCO's tuning direction.
//
// Pairing (L2). acc_div is the acc of the code that leaves clk_div on a falling edge of
// div_r with s and df (rufel_divctl); it is sampled here on the first rising edge of clk_ref
// after that falling edge (in lock the phase of the two clocks is known: header of
// rufel_pkg) and delayed so that it meets `late` on the edge that samples the decision on
// that code's own DTC crossing: PAIR_LAT edges after the sampling edge (CODE_LAT + 2 for the
// divider-side latencies of rufel_divctl and the detector's retiming on the falling edge of
// ref_clk). A wrong PAIR_LAT pairs acc with a neighbouring edge's decision, whose correlation
// with acc is negative for many fractions (-1 at 1/2), and runs g to a clamp.
//
// Arithmetic (L1). g is kept in a 32-bit accumulator, Q2.30, 16 bits below g's LSB (Q2.14);
// the output g is its top, rounded to nearest. acc - mean is Q1.24 (mean: a running average
// m <- m + (acc - m)*2^-mean_sh, Q0.24, 1/2 at load); the step mu*(acc - m) is shifted with
// rounding to nearest, so a step far below one LSB of g still moves the accumulator, up or
// down alike (an in-place Q2.14 update with a flooring shift drifts down).
//
// Balance gate (review case R5's near-integer start). A sign LMS learns only from decisions
// that the residue can tip: with the loop's phase a few ps off its reference (a frequency
// error the PI still works off) every decision has the same sign and says nothing about g,
// while g still moves with the residue's pattern at the gear's mu and the gear steps on. So
// an update is taken (used = 1) only while 3 to 13 of the last 16 decisions the LMS ran on
// were late (|S| <= 10 of 16; a random walk leaves that band with a chance of 0.4 % a
// decision), and only a taken update moves the gear and its blocks. The slew alone still
// moves g on one-sided decisions: far off, the residue's error (up to tens of ps) hides the
// loop's frequency error from the PI and from the gear shift, the phase wanders for hundreds
// of cycles, and only the slew ends that (a gated slew never converged in the closed-loop
// bench, case L1 from g = 0.9 with a right g of 1.1). The caller counts the taken updates
// (CALIBRATE's length, rufel_seq).
//
// Gear of mu (L1, R7). mu = 2^-mu_now, from the updates since the load (defaults of
// LMS_CFG 0x10060E66 in brackets; the noise and time figures: rufel_pkg's "LMS noise"):
//   slew   mu_now = mu0_sh (LMS_CFG[4:0], 2^-6) while g is far from the right g. Updates
//          are summed over blocks of 16: ws = sum of (late ? -1 : +1)*(acc - m), g's move
//          over the block over mu. Far off, every block moves g the same way; the first
//          block that moves g back ends the slew (Kesten's rule). g moves up to mu/4 an
//          update (2^-8: 0.2 of g in about 50 updates when the decisions follow the
//          residue), so a right g beyond a clamp takes g to the clamp in CALIBRATE.
//          A block counts only updates with slew_wait low (the caller: the PI gear shift
//          before its tail stages, for at most the first half of CALIBRATE): the loop's own phase steps then randomise the decisions and end the
//          slew with g still far off. (Tried in the closed-loop bench and dropped: a count
//          of the signs alone, and |ws| against the sum of |acc - m| (its reach): with g
//          25 to 40 % off the loop drifts, most decisions are "late" and both read a
//          balance while g still moved one way in every block.)
//   stage k = 1, 2, ...: mu_now = mu0_sh + k for 2^(len_sh + k - 1) updates (len_sh =
//          LMS_CFG[7:5], 3: 8 updates at 2^-7, 16 at 2^-8, ...), until mu0_sh + k reaches
//          muf_sh (LMS_CFG[12:8], 2^-14, from 1016 updates after the slew), which holds.
//          mu is within a factor 2 of A/n, n the updates since the slew, A =
//          2^(len_sh - mu0_sh) = 1/8: the stochastic-approximation schedule (mu ~ 1/n
//          averages the decisions; A*c near 1, c the LMS's gain of rufel_pkg's "LMS noise",
//          7 to 14 over the bands and corners, is within about 10 % of the bound's
//          variance, where A = 1/4 gave 1.2 to 2 times it). Back to the slew: three blocks
//          in a row that move g the same way by more than half their reach (2*|ws| > sum
//          of |acc - m|), which near the right g has a chance of about 1e-4 a block (white
//          decisions: the right g moved, or the slew ended on a chance reversal), but not
//          once settle has come (the lock flag rose since the load): a phase disturbance in
//          LOCKED gave such blocks in the closed-loop bench and the slew's 2^-6 then moved
//          g by 1 % after lock. After settle the gear goes on down to muf_sh.
// mu0_sh >= muf_sh gives a constant mu = 2^-muf_sh (the stages change nothing). slew = 1
// in the slew stage (and after a load): the caller holds the lock flag off, and fails the
// calibration if CALIBRATE ends in it.
//
// Control: load: the accumulator takes g_load (Q2.14), the mean 1/2, clamp flag cleared,
// the gear back to its slew stage (this also makes g follow G, one edge later, while the
// loop is stopped). run: one update this edge if the gate lets it through (the caller holds
// it off in ACQUIRE, under hold, near an integer FCW, R5). settle: a pulse, the lock flag
// rose (ignored in the slew). mean_en: the mean follows acc this edge. Clamps: an update
// that would leave G_MIN..G_MAX stops at the clamp and sets at_clamp (cal_fail for the
// caller); the accumulator then stays put.
// Reset: accumulator G_RST, mean 1/2, pipeline 1/2, at_clamp 0, gear in its slew stage,
// decision history alternating (balanced), not settled.
`timescale 1ns / 1ps

module rufel_lms
  import rufel_pkg::*;
#(
    parameter int PAIR_LAT = 3,                 // >= 1; CODE_LAT + 2
    parameter logic [GW-1:0] G_MIN = G_MIN_Q,
    parameter logic [GW-1:0] G_MAX = G_MAX_Q,
    parameter logic [GW-1:0] G_RST = RST_G
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [15:0]   acc_div,   // from clk_div (see above)
    input  logic          late,
    input  logic          load,
    input  logic [GW-1:0] g_load,
    input  logic          run,
    input  logic          mean_en,
    input  logic          slew_wait, // the slew's block restarts (the PI gear shift runs)
    input  logic          settle,    // the lock flag rose: no return to the slew from now on
    input  logic [4:0]    mu0_sh,    // slew mu shift, LMS_CFG[4:0]
    input  logic [2:0]    len_sh,    // log2 of the first stage's length, LMS_CFG[7:5]
    input  logic [4:0]    muf_sh,    // last (TRACK) mu shift, LMS_CFG[12:8]
    input  logic [3:0]    mean_sh,
    output logic [GW-1:0] g,
    output logic          at_clamp,
    output logic [4:0]    mu_now,    // the mu shift in use
    output logic          slew,      // the gear's slew stage
    output logic          used       // this edge's run was an update (the balance gate open)
);

  localparam logic [31:0] A_MIN = {G_MIN, 16'h0};
  localparam logic [31:0] A_MAX = {G_MAX, 16'h0};

  // ---- pairing pipeline: p[0] samples acc_div, p[PAIR_LAT-1] meets late ----
  logic [15:0] p[PAIR_LAT];
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < PAIR_LAT; i++) p[i] <= 16'h8000;
    end else begin
      p[0] <= acc_div;
      for (int i = 1; i < PAIR_LAT; i++) p[i] <= p[i-1];
    end
  end

  logic [15:0] a;
  assign a = p[PAIR_LAT-1];

  // ---- balance gate (header): the last 16 decisions the LMS was run on ----
  // dh: those decisions (late = 1), restarted alternating on a load; bal: 3 to 13 late;
  // used: an update taken; mv: g moves (taken, or in the slew)
  logic [15:0] dh;
  logic [4:0]  dh_n;
  logic        bal;
  always_comb begin
    dh_n = '0;
    for (int i = 0; i < 16; i++) dh_n = dh_n + {4'h0, dh[i]};
  end
  assign bal  = (dh_n >= 5'd3) && (dh_n <= 5'd13);
  assign used = run && !at_clamp && bal;
  logic mv;
  assign mv = run && !at_clamp && (bal || slew);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)             dh <= 16'h5555;
    else if (load)          dh <= 16'h5555;
    else if (run && !at_clamp) dh <= {dh[14:0], late};
  end

  // ---- mean and the regressor ----
  logic [23:0]        m;      // Q0.24
  logic signed [25:0] dm;     // acc - m, Q1.24 (|.| < 1)
  logic signed [25:0] m_step;
  assign dm     = $signed({2'b00, a, 8'h00}) - $signed({2'b00, m});
  assign m_step = dm >>> mean_sh;

  // ---- gear of mu ----
  logic       settled;     // the lock flag has risen since the load: no return to the slew
  logic [5:0]  k;          // stage: 0 slew, then 1, 2, ...
  logic [15:0] scnt;       // updates in the stage (k >= 1)
  logic [5:0]  mu_k;       // mu0_sh + k
  logic        k_top;      // mu_k has reached muf_sh: the last stage
  logic [15:0] s_len;      // length of stage k >= 1: 2^(len_sh + k - 1), at most 2^15
  logic [5:0]  len_e;
  assign mu_k   = {1'b0, mu0_sh} + k;
  assign k_top  = (mu_k >= {1'b0, muf_sh});
  assign mu_now = k_top ? muf_sh : mu_k[4:0];
  assign slew   = (k == 6'd0);
  assign len_e  = {3'b000, len_sh} + k - 6'd1;
  assign s_len  = (len_e >= 6'd15) ? 16'h8000 : (16'h1 << len_e[3:0]);

  // Blocks of 16 updates (bc counts them in every stage): ws = the sum of the signed
  // updates u*|acc - m| (g's move over the block, over mu), as = the sum of |acc - m| (the
  // move had every update gone one way); |acc - m| in Q1.15 of a period, so |ws|, as are
  // below 2^19. Slew: pv, ps: the previous block's sign is known, and is negative.
  // Stages: sr counts the blocks in a row that moved g one way (ss: down) by more than
  // half of as.
  logic [3:0]         bc;
  logic [15:0]        dmag;
  logic signed [20:0] ws, ws_n;
  logic [19:0]        as_s, as_n;
  logic [19:0]        ws_abs;
  logic               pv, ps, ss, blk_big;
  logic [1:0]         sr;
  logic               u_dn;    // this update lowers g
  assign dmag   = dm[25] ? 16'(-dm[25:10]) : 16'(dm[25:10]);
  assign u_dn   = late ^ dm[25];
  assign ws_n   = u_dn ? ws - $signed({5'h0, dmag}) : ws + $signed({5'h0, dmag});
  assign as_n   = as_s + {4'h0, dmag};
  assign ws_abs = ws_n[20] ? 20'(-ws_n) : 20'(ws_n);
  assign blk_big = ({ws_abs, 1'b0} > {1'b0, as_n});
  // this block is the third strong one the same way in a row: back to the slew
  logic reslew;
  assign reslew = (bc == 4'hF) && blk_big && !settled && (sr == 2'd2) && (ws_n[20] == ss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k    <= 6'd0;
      scnt <= 16'h0;
      bc   <= 4'h0;
      ws   <= 21'sd0;
      as_s <= 20'h0;
      pv   <= 1'b0;
      ps   <= 1'b0;
      sr   <= 2'd0;
      ss   <= 1'b0;
      settled <= 1'b0;
    end else if (load) begin
      k    <= 6'd0;
      scnt <= 16'h0;
      bc   <= 4'h0;
      ws   <= 21'sd0;
      as_s <= 20'h0;
      pv   <= 1'b0;
      ps   <= 1'b0;
      sr   <= 2'd0;
      ss   <= 1'b0;
      settled <= 1'b0;
    end else begin
      // settle: the lock flag rose; the gear goes on, but no longer back to the slew
      if (settle && !slew) settled <= 1'b1;
      if (used) begin
        if (slew && slew_wait) begin
          bc   <= 4'h0;
          ws   <= 21'sd0;
          as_s <= 20'h0;
          pv   <= 1'b0;
        end else if (bc == 4'hF) begin
          bc   <= 4'h0;
          ws   <= 21'sd0;
          as_s <= 20'h0;
          pv   <= 1'b1;
          ps   <= ws_n[20];
          if (slew) begin
            // Kesten's rule: a block that moves g back ends the slew
            if (pv && (ws_n[20] != ps)) begin
              k    <= 6'd1;
              scnt <= 16'h0;
              sr   <= 2'd0;
            end
          end else if (blk_big && !settled && (sr == 2'd0 || ws_n[20] == ss)) begin
            // three blk_big blocks one way in a row: g far off again, back to the slew
            ss <= ws_n[20];
            if (reslew) begin
              k    <= 6'd0;
              scnt <= 16'h0;
              sr   <= 2'd0;
              pv   <= 1'b0;
            end else sr <= sr + 2'd1;
          end else begin
            sr <= blk_big ? 2'd1 : 2'd0;
            ss <= ws_n[20];
          end
        end else begin
          bc   <= bc + 4'h1;
          ws   <= ws_n;
          as_s <= as_n;
        end
        // the stage lengths
        if (!slew && !k_top && !reslew) begin
          if (scnt + 16'h1 >= s_len) begin
            scnt <= 16'h0;
            k    <= k + 6'd1;
          end else scnt <= scnt + 16'h1;
        end
      end
    end
  end

  // ---- update: step = mu*(acc - m) in Q.30, shifted with rounding ----
  logic signed [33:0] x30;    // (acc - m) in Q.30
  logic signed [33:0] rnd;
  logic signed [33:0] step;
  logic signed [34:0] a_new;  // accumulator after the step, before the clamps
  logic [31:0]        gacc;
  assign x30  = {{2{dm[25]}}, dm, 6'h00};
  assign rnd  = (mu_now == 5'd0) ? 34'sd0 : (34'sd1 <<< (mu_now - 5'd1));
  assign step = (x30 + rnd) >>> mu_now;
  // g - mu*(2*late - 1)*(acc - m): late = 1 subtracts the step, late = 0 adds it
  assign a_new = late ? $signed({3'b000, gacc}) - {step[33], step}
                      : $signed({3'b000, gacc}) + {step[33], step};

  logic lo_hit, hi_hit;
  assign lo_hit = (a_new <= $signed({3'b000, A_MIN}));
  assign hi_hit = (a_new >= $signed({3'b000, A_MAX}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gacc     <= {G_RST, 16'h0};
      m        <= 24'h80_0000;
      at_clamp <= 1'b0;
    end else if (load) begin
      gacc     <= {g_load, 16'h0};
      m        <= 24'h80_0000;
      at_clamp <= 1'b0;
    end else begin
      if (mean_en) m <= 24'(m_step + $signed({2'b00, m}));
      if (mv) begin
        if (lo_hit) begin
          gacc     <= A_MIN;
          at_clamp <= 1'b1;
        end else if (hi_hit) begin
          gacc     <= A_MAX;
          at_clamp <= 1'b1;
        end else begin
          gacc <= a_new[31:0];
        end
      end
    end
  end

  // g: the accumulator's top, rounded (inside the clamps by construction)
  logic [16:0] g_r;
  assign g_r = {1'b0, gacc[31:16]} + {16'h0, gacc[15]};
  assign g   = g_r[16] ? G_MAX : g_r[15:0];

endmodule
