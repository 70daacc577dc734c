// RUFEL gain scaling per band (clk_ref domain, rising edge), review case R6.
//
// The DCO's fine step grows with the band (as f^2 for a capacitor bank) and with the corner,
// so a fixed gain moves the edge more per decision in the top bands and at the fast corner
// than at the bottom and the slow corner. The cold start's band search measures kf, the
// band's count at fine 0 minus its count at fine 255 over 32 reference cycles (Johnson
// steps, 2 DCO cycles each; rufel_band). The chip team writes FINE_REF: the kf at which the
// gain registers were set; and, for a start with no search (a preset start, or force_band),
// KF_PRESET: the kf its band would measure. With kf the last cold search's count (kf_ok),
// else KF_PRESET,
//
//   r         = FINE_REF / kf        (Q4.8, a 12-step restoring division, floored, saturated
//                                     at 4095/256)
//   beta_trk  = TRK_BETA  * r        TRACK                (each clamped to the 28-bit field,
//   alpha_trk = TRK_ALPHA * r                              the bits below r's LSB dropped)
//   beta_acq  = min(ACQ_BETA  * r, max(ACQ_BETA,  ACQ_BETA_MAX))    ACQUIRE, bounded in codes
//   alpha_acq = min(ACQ_ALPHA * r, max(ACQ_ALPHA, ACQ_ALPHA_MAX))   (64 and 8: rufel_pkg)
//
// so that both gears' gains times the fine step (Hz a decision) are those of the fine step
// FINE_REF stands for: the TRACK loop's bandwidth and damping, and ACQUIRE's edge step a
// decision (loop bench, settling run at ff: the fine step 0.56 of typical, 13.32 ps peak error
// over the last 32 cycles with its ACQUIRE gains of 1.5 and 3/32 code unscaled, 2.97 ps with
// them scaled by that ratio by hand; outside CI, 2026-12-21). The gear shift (rufel_gear) takes
// the gains as applied, so its stages run between them and it ends on the TRACK ones.
// Why ACQUIRE's bound (a gain scaled up stops at 64 / 8 codes, or at its written value if
// that is higher; scaled down it is never bounded): ACQUIRE starts from mid-scale (128.0) or,
// after the calibration fraction, from wherever the integrator sits, and the fine range is
// 255 codes. A proportional step beta swings fn = I +- beta: at 64 codes it stays in range for
// an integrator in 64..191, the middle half, where the band search leaves the channel at the
// typical fine step (within half a band step, 45 codes, of mid-scale); the integral step's
// limit cycle, about 3*alpha, is 24 codes at 8. Scaled past these the swing clips at a rail,
// the integrator slews past the channel to its rail, and in the capture stage the divider
// slips (rufel_slip, armed by the rail) feed the swing: the model bench at ff (r = 1.75, the
// register map's 64 and 8 codes scaled to 112 and 14) never locked, the re-acquisition off the
// calibration fraction (the channel 60 codes from the calibration point) held at the top rail
// with a slip every 10 cycles (signoff sim of the model bench, 2026-12-21); in the closed-loop
// bench's case relock_slow (r = 2.5 and 4) r capped at 1.5, 2 and 3 gave 13, 13 and 15
// relocks over 250 of 160 against 15 unscaled (rufel_pkg header, Gears). Small gains such as
// the loop bench's 1.5 and 3/32 code scale in full; the register map's 64 and 8 scale only
// down (r < 1, the fast bands and corners).
// A new quotient is computed whenever kf (or its source) or FINE_REF changes: the division
// runs 13 edges from the change, and the gains of the quotient before (or the unscaled ones,
// if none) stay in use until it ends. kf's count resolution is one count (0.7 to 2.3 MHz a
// code over 255 codes at 5 GHz is 11 to 38 counts: 9 to 3 % of r).
// FINE_REF = 0 (its reset value), or kf = 0 (no kf measured by the last cold search and
// KF_PRESET = 0, its reset value), leaves every gain as written (version 1's behaviour).
// Reset: the quotient of the reset values FINE_REF_RST / KF_PRE_RST, ready at reset (a
// preset start from reset scales its first update), so none with the register map's.
`timescale 1ns / 1ps

module rufel_bscale
  import rufel_pkg::*;
#(
    parameter logic [9:0]    FINE_REF_RST = RST_FINE_REF,   // FINE_CFG's reset fields
    parameter logic [9:0]    KF_PRE_RST   = RST_KF_PRESET,
    parameter logic [IW-1:0] BETA_MAX     = ACQ_BETA_MAX,   // ACQUIRE's bounds, Q8.20 codes
    parameter logic [IW-1:0] ALPHA_MAX    = ACQ_ALPHA_MAX
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          kf_ok,      // kf measured by the last cold search
    input  logic [9:0]    kf,
    input  logic [9:0]    kf_pre,     // FINE_CFG's KF_PRESET: the kf of a start with no search
    input  logic [9:0]    fine_ref,
    input  logic [IW-1:0] trk_beta,
    input  logic [IW-1:0] trk_alpha,
    input  logic [IW-1:0] acq_beta,
    input  logic [IW-1:0] acq_alpha,
    output logic [IW-1:0] beta_trk,
    output logic [IW-1:0] alpha_trk,
    output logic [IW-1:0] beta_acq,
    output logic [IW-1:0] alpha_acq,
    output logic [11:0]   r           // the quotient in use, Q4.8 (0: none)
);

  // FINE_REF / kf in Q4.8, floored, saturated at 4095: what the division gives (a constant
  // function here, for the reset value)
  function automatic logic [11:0] quot(input logic [9:0] num, input logic [9:0] den);
    logic [21:0] q;
    if (den == 10'd0) return 12'd0;
    q = {4'h0, num, 8'h00} / {12'h000, den};
    return (q > 22'd4095) ? 12'hFFF : q[11:0];
  endfunction

  localparam logic [11:0] R_RST = quot(FINE_REF_RST, KF_PRE_RST);
  localparam bit          V_RST = (FINE_REF_RST != 10'd0) && (KF_PRE_RST != 10'd0);

  logic [9:0]  kf_src;
  assign kf_src = kf_ok ? kf : kf_pre;

  logic        busy, valid;
  logic [9:0]  kf_l, fr_l;   // the inputs of the quotient held (or being computed)
  logic [3:0]  i;
  logic [21:0] rem;          // FINE_REF << 8, minus what the quotient took
  logic [21:0] sub;
  logic [11:0] q, q_next;    // the quotient being computed
  assign sub    = {12'h000, kf_l} << i;
  assign q_next = (rem >= sub) ? (q | (12'd1 << i)) : q;

  // saturation: the quotient's bits above bit 11 (FINE_REF / kf >= 16) would be lost
  logic sat;
  assign sat = ({fr_l, 8'h00} >= ({8'h00, kf_l} << 12));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      valid <= V_RST;
      kf_l  <= KF_PRE_RST;
      fr_l  <= FINE_REF_RST;
      i     <= '0;
      rem   <= '0;
      q     <= '0;
      r     <= V_RST ? R_RST : 12'd0;
    end else if (busy) begin
      if (rem >= sub) rem <= rem - sub;
      q <= q_next;
      if (i == 4'd0) begin
        busy  <= 1'b0;
        valid <= 1'b1;
        r     <= sat ? 12'hFFF : q_next;
      end else begin
        i <= i - 4'd1;
      end
    end else if ((kf_src != kf_l) || (fine_ref != fr_l)) begin
      kf_l <= kf_src;
      fr_l <= fine_ref;
      if ((kf_src == 10'd0) || (fine_ref == 10'd0)) begin
        valid <= 1'b0;           // nothing to scale by: the gains as written at once
        r     <= 12'd0;
      end else begin
        busy <= 1'b1;            // the quotient before stays in use until this one ends
        i    <= 4'd11;
        rem  <= {4'h0, fine_ref, 8'h00};
        q    <= 12'd0;
      end
    end
  end

  // x * rr (Q4.8: the bits below 8 dropped), clamped to the field
  function automatic logic [IW-1:0] scale(input logic [IW-1:0] x, input logic [11:0] rr);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [IW+11:0] prod;   // its bits below 8 are dropped (r is Q4.8)
    /* verilator lint_on UNUSEDSIGNAL */
    prod = {12'h000, x} * {{IW{1'b0}}, rr};
    return (|prod[IW+11:IW+8]) ? {IW{1'b1}} : prod[IW+7:8];
  endfunction

  // x * r, no higher than max(x, m): scaled up it stops at the bound m (or at x above it)
  function automatic logic [IW-1:0] bounded(input logic [IW-1:0] x, input logic [IW-1:0] m,
                                            input logic [11:0] rr);
    logic [IW-1:0] xs, top;
    xs  = scale(x, rr);
    top = (x > m) ? x : m;
    return (xs > top) ? top : xs;
  endfunction

  logic use_r;
  assign use_r     = valid && (fine_ref != 10'd0);
  assign beta_trk  = use_r ? scale(trk_beta, r)                  : trk_beta;
  assign alpha_trk = use_r ? scale(trk_alpha, r)                 : trk_alpha;
  assign beta_acq  = use_r ? bounded(acq_beta, BETA_MAX, r)      : acq_beta;
  assign alpha_acq = use_r ? bounded(acq_alpha, ALPHA_MAX, r)    : acq_alpha;

endmodule
