// RUFEL relock arithmetic (clk_ref domain): the integrator preset from the band law, and the
// first divide ratio after the realignment's hold (review R18).
//
// Band law (the search's counts, 32 reference cycles, Johnson steps = DCO cycles / 2):
//   count(b, f) = count(b0, f0) + slope*(b - b0) - kf*(f - f0)/255
// so from a locked point (b0, I0 at FCW0, where count = 16*FCW0) the channel FCW1 in band b1
// sits at
//   I1 = I0 + (slope*(b1 - b0) - 16*(FCW1 - FCW0)) * 255/kf
// N12 below is the bracket in Q.12 counts (16*FCW in Q.12 is the FCW word itself), 1/kf is
// inv = floor(2^20/kf), made by a restoring division whenever kf changes (21 edges), so
// Delta (Q8.20 codes) = N12*255*inv >> 12. lo / hi: I1 below 0 or above 255.0 (the band
// can't hold the channel by its law); preset is I1 clamped into the range. With no kf (no
// fine-step measurement, no KF_PRESET) the law has no fine step: preset 128.0, lo = hi = 0.
//
// First ratio after the hold (rufel_divctl): the divider stops about 3 DCO edges into an
// interval and counts on from a reference edge; the DTC edge that ends the interval comes
// its remaining count plus the path's latency later, L = 12*Tdco + 0.14 ns + Tdtc (review
// R18: 3.67 ns at 4 GHz, 2.73 ns at 6 GHz), i.e. L/Tdco about 12 + 0.176*FCW. Aimed at the
// reference edge two cycles after the release, in DCO periods:
//   x1 = 2*FCW - RL_A - RL_B*FCW   (Q6.8)     RL_A (Q5.3): L's constant less the edges
//                                             counted before the hold, less half a period
// rufel_divctl takes N1 = round(x1), or round(x1 - FCW) for the next edge above 31. The
// reset RL_A, 7.5, centres the DTC edge that starts ACQUIRE on its reference edge in the
// closed-loop bench's event model (relock_phase at FCW 21.328125: -4 to -164 ps, one DCO
// period of spread from the release's phase against the DCO; 9.0 gave -191 to -352 ps;
// a copy of the bench, 2026-12-21). The modulator's acc of that edge was tried in N1
// (round(x1 -+ acc)): the spread did not shrink (-191 to -467 ps), so it is left out.
// Outputs are registered: a change of an input shows two edges later.
`timescale 1ns / 1ps

module rufel_rlpre
  import rufel_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic [9:0]    kf,        // count at fine 0 minus count at fine 255 (32 cycles)
    input  logic [5:0]    b0,        // the locked point: band, integrator, FCW
    input  logic [IW-1:0] i0,
    input  logic [20:0]   fcw0,
    input  logic [5:0]    b1,        // the band taken for the new channel
    input  logic [20:0]   fcw1,
    input  logic [9:0]    slope,     // count of band b+1 minus band b (32 cycles)
    input  logic [7:0]    rl_a,      // RELOCK_CFG[7:0], Q5.3 DCO periods
    input  logic [7:0]    rl_b,      // RELOCK_CFG[15:8], Q0.8 DCO periods per unit of FCW
    output logic          inv_ok,    // 1/kf is ready for this kf
    output logic [IW-1:0] preset,
    output logic          lo,
    output logic          hi,
    output logic [13:0]   x1         // Q6.8 DCO periods, 0 if negative
);

  // ---- inv = floor(2^20 / kf), restoring division, one quotient bit an edge ----
  logic [9:0]  kf_q;      // the kf being divided
  logic [20:0] inv;
  logic [20:0] rem;
  logic [4:0]  i_div;
  logic        busy;
  logic [30:0] sub;
  assign sub = {21'h0, kf_q} << i_div;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kf_q   <= '0;
      inv    <= '0;
      rem    <= '0;
      i_div  <= '0;
      busy   <= 1'b0;
      inv_ok <= 1'b0;
    end else if (kf != kf_q) begin
      kf_q   <= kf;
      inv    <= '0;
      rem    <= 21'h100000;
      i_div  <= 5'd20;
      busy   <= (kf != 10'd0);
      inv_ok <= 1'b0;
    end else if (busy) begin
      if ({10'h0, rem} >= sub) begin
        rem <= 21'({10'h0, rem} - sub);
        inv <= inv | (21'd1 << i_div);
      end
      if (i_div == 5'd0) begin
        busy   <= 1'b0;
        inv_ok <= 1'b1;
      end else i_div <= i_div - 5'd1;
    end
  end

  // ---- integrator preset ----
  logic signed [6:0]  db;
  logic signed [17:0] sdb;        // slope*(b1 - b0), counts
  logic signed [29:0] n12;        // Q.12 counts
  logic signed [28:0] k29;        // 255*inv
  logic signed [58:0] prod;
  logic signed [58:0] prod_q;
  logic signed [47:0] i1;
  assign db   = $signed({1'b0, b1}) - $signed({1'b0, b0});
  assign sdb  = $signed({1'b0, slope}) * db;
  assign n12  = ($signed({{12{sdb[17]}}, sdb}) <<< 12)
              - ($signed({9'h0, fcw1}) - $signed({9'h0, fcw0}));
  assign k29  = $signed({8'h0, inv}) * 29'sd255;
  assign prod = 59'(n12) * 59'(k29);
  assign i1   = $signed({20'h0, i0}) + 48'(prod_q >>> 12);
  localparam logic signed [47:0] I_TOP = {20'h0, TOP_INT};   // rufel_pi's top

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prod_q <= '0;
      preset <= MID_INT;
      lo     <= 1'b0;
      hi     <= 1'b0;
    end else begin
      prod_q <= prod;
      lo     <= inv_ok && (i1 < 48'sd0);
      hi     <= inv_ok && (i1 > I_TOP);
      preset <= !inv_ok ? MID_INT
              : (i1 < 48'sd0) ? '0
              : (i1 > I_TOP) ? I_TOP[IW-1:0]
              : i1[IW-1:0];
    end
  end

  // ---- first ratio after the hold ----
  logic [12:0]        f8;        // FCW, Q5.8
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0]        bf;        // RL_B*FCW, Q.16 (used to Q.8)
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [15:0] x8;        // N1 before rounding, Q.8
  assign f8 = fcw1[20:8];
  assign bf = {13'h0, rl_b} * {8'h0, f8};
  assign x8 = $signed({2'b00, f8, 1'b0}) - $signed({3'b000, rl_a, 5'h00})
            - $signed({3'b000, bf[20:8]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) x1 <= 14'd5120;                       // 20.0
    else        x1 <= (x8 < 16'sd0) ? 14'd0 : x8[13:0];
  end

endmodule
