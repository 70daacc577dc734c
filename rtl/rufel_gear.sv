// RUFEL gear shift of the loop filter (clk_ref domain, rising edge): the PI gains from the
// ACQUIRE gear down to the TRACK gear in stages, so that each stage starts within the
// capture range of the one before (review case R6; the analysis is in rufel_pkg's header).
//
// Gears: 0 ACQUIRE (stage k = 0: ACQ_BETA, ACQ_ALPHA), 1 the shift (stages k = 1, 2, ...),
// 2 TRACK (beta_trk, the per-band TRACK proportional gain, and TRK_ALPHA). In stage k
//   beta(k)  = max(ACQ_BETA >> k, 2*beta_trk)     proportional: halved a stage, held at
//                                                  twice the TRACK value in the tail
//   alpha(k) = ACQ_ALPHA >> k                      integral: halved a stage, so that the
//                                                  stage's time constant beta/alpha stays
//                                                  that of ACQUIRE while beta halves
// and the shift ends (TRACK gains) at the first k with ACQ_BETA >> k <= beta_trk and
// ACQ_ALPHA >> k <= TRK_ALPHA (or at k = 15). Stages with ACQ_BETA >> k <= beta_trk are the
// tail (output tail): only alpha still halves there, towards the TRACK gear's slower
// integrator, with beta at 2*beta_trk, so that beta/alpha is 8 and 16 in the last two
// stages at the reset gains against 4 and 8 with beta at the TRACK value: the tail then rang
// (a time error swinging 3 to 4 ps, the integrator up to 3.5 TRACK steps off when the shift
// ended) and the lock flag came late or fell after it rose (closed-loop bench's event
// model, near-integer cold starts with FINE_CFG; doc/failures.md, Logic).
// When a stage ends (d = the last 8 decisions, +1 for late = 0, S their sum, T the sign
// changes between them; counted on PI updates only, so hold freezes the shift):
//   k = 0       at the first update with 8 decisions in the stage, |S| <= 2, T >= 2: the
//               phase is captured (a slewing loop gives runs of equal decisions) and the
//               integrator is within about beta/4 of the frequency
//   k >= 1      after len updates in the stage (3*len in the tail), once |S| <= 4
//               (a stage is held while the loop slews; the stage's update count saturates at
//               63 and is compared one bit wider, so a stage held longer still ends: with
//               the count's 6-bit sum, 63 + 1 wrapped to 0 and such a stage never ended)
//   back        a run of 8 equal decisions (|S| = 8, 8 decisions in the stage) in a stage
//               k >= 1 before the tail steps back to k - 1: the stage lost the phase (in the
//               tail the step is below the detector's noise, where such runs are chance)
// start (a pulse with the edge that enters a cold-start or re-acquisition ACQUIRE) restarts
// at k = 0. Not started since reset, or finished: the TRACK gains (busy = 0).
// clear (the sequencer's RESET state) ends it as at reset.
// Reset: finished (TRACK gains), k = 0.
`timescale 1ns / 1ps

module rufel_gear
  import rufel_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          clear,      // loop stopped: TRACK gains, k = 0 (RESET state)
    input  logic          update,     // a PI update this cycle, on late
    input  logic          late,
    input  logic [IW-1:0] acq_beta,
    input  logic [IW-1:0] acq_alpha,
    input  logic [IW-1:0] beta_trk,
    input  logic [IW-1:0] trk_alpha,
    input  logic [3:0]    len,        // updates a stage (0 counts as 1)
    output logic [IW-1:0] beta,
    output logic [IW-1:0] alpha,
    output logic [3:0]    k,
    output logic          tail,       // shifting, in a tail stage
    output logic          busy        // shifting (gear 0 or 1); 0: TRACK gains
);

  logic [6:0] hist;    // the 7 decisions before this update's, late = 1, newest in bit 0
  logic [3:0] nd;      // decisions in this stage, saturated at 8
  logic [5:0] c;       // updates in this stage, saturated at 63

  // gains of stage k
  logic [IW-1:0] b_k, a_k;
  assign b_k = acq_beta >> k;
  assign a_k = acq_alpha >> k;
  // the tail: the stages whose halved beta would reach the TRACK value; they hold beta at
  // twice it (b_floor, saturated at the field's top) while alpha halves
  logic [IW-1:0] b_floor;
  assign b_floor = beta_trk[IW-1] ? {IW{1'b1}} : {beta_trk[IW-2:0], 1'b0};
  assign tail  = busy && (b_k <= beta_trk);
  assign beta  = !busy ? beta_trk : (b_k <= b_floor) ? b_floor : b_k;
  assign alpha = !busy ? trk_alpha : a_k;

  // statistics with this update's decision
  logic [7:0] h_new;
  logic [3:0] nd_new, n_late;
  logic [2:0] n_chg;
  assign h_new  = {hist[6:0], late};
  assign nd_new = (nd >= 4'd8) ? 4'd8 : nd + 4'd1;
  always_comb begin
    n_late = '0;
    n_chg  = '0;
    for (int i = 0; i < 8; i++) n_late = n_late + {3'b000, h_new[i]};
    for (int i = 0; i < 7; i++) n_chg = n_chg + {2'b00, h_new[i] ^ h_new[i+1]};
  end
  // |S| = |8 - 2*n_late|: |S| <= 2 <=> n_late in 3..5; <= 4 <=> 2..6; = 8 <=> 0 or 8
  logic full, s_le2, s_le4, s_eq8, t_ge2;
  assign full  = (nd_new == 4'd8);
  assign s_le2 = (n_late >= 4'd3) && (n_late <= 4'd5);
  assign s_le4 = (n_late >= 4'd2) && (n_late <= 4'd6);
  assign s_eq8 = (n_late == 4'd0) || (n_late == 4'd8);
  assign t_ge2 = (n_chg >= 3'd2);

  logic [5:0] len_k;   // updates this stage lasts at least
  assign len_k = (len == 4'd0) ? 6'd1 : tail ? 6'd3 * {2'b00, len} : {2'b00, len};

  logic step, back, last;
  assign step = (k == 4'd0) ? (full && s_le2 && t_ge2)
                            : (({1'b0, c} + 7'd1 >= {1'b0, len_k}) && s_le4);
  assign back = (k != 4'd0) && !tail && full && s_eq8;
  // the stage after this one is TRACK
  assign last = (((acq_beta >> (k + 4'd1)) <= beta_trk) && ((acq_alpha >> (k + 4'd1)) <= trk_alpha))
             || (k == 4'd14);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      k    <= '0;
      hist <= '0;
      nd   <= '0;
      c    <= '0;
    end else if (clear) begin
      busy <= 1'b0;
      k    <= '0;
      hist <= '0;
      nd   <= '0;
      c    <= '0;
    end else if (start) begin
      busy <= 1'b1;
      k    <= '0;
      hist <= '0;
      nd   <= '0;
      c    <= '0;
    end else if (busy && update) begin
      hist <= h_new[6:0];
      if (back) begin
        k  <= k - 4'd1;
        nd <= '0;
        c  <= '0;
      end else if (step) begin
        k  <= k + 4'd1;
        nd <= '0;
        c  <= '0;
        if (last) busy <= 1'b0;
      end else begin
        nd <= nd_new;
        c  <= (c == 6'd63) ? c : c + 6'd1;
      end
    end
  end

endmodule
