// RUFEL TRACK gain scaling per band (clk_ref domain, rising edge), review case R6.
//
// The DCO's fine step grows with the band (as f^2 for a capacitor bank), so a fixed TRACK
// proportional gain moves the edge more per decision in the top bands than in the bottom
// ones. The cold start's band search measures kf, the band's count at fine 0 minus its
// count at fine 255 over 32 reference cycles (Johnson steps, 2 DCO cycles each; rufel_band).
// The chip team writes FINE_REF: the kf at which TRK_BETA was set. Then
//
//   r = FINE_REF / kf   (Q4.8, by a 12-step restoring division, saturated at 4095/256)
//   beta_trk  = TRK_BETA  * r                                (each clamped to the 28-bit field)
//   alpha_trk = TRK_ALPHA * r
//
// so that both TRACK gains times the fine step (Hz a decision) are the same in every band:
// the TRACK loop's bandwidth and damping (beta/alpha) are those of the fine step FINE_REF
// stands for. Scaling TRK_BETA alone also moved the gear shift's end (rufel_gear ends once
// ACQ_ALPHA >> k <= the TRACK alpha): at r = 4, two tail stages more (18 updates each), and
// the relock after a 5 % FCW write took over 250 cycles in 13 of 32 starts at fine steps of
// 0.4 and 0.25 of typical (closed-loop bench, case relock_slow); with alpha scaled, 4 of 32,
// all at 0.25. The ACQUIRE gains are not scaled: scaled by r they overshoot the fine range
// at 0.25 of the typical step (85 MHz in all) and the integrator sits at a rail (worse: 18 of
// 32). FINE_REF = 0 (its reset value), or no kf from the last cold start, leaves both gains
// as written (version 1's behaviour).
// start: a new kf (the search's done pulse); the division runs 13 edges after it, and
// beta_trk = TRK_BETA until it ends. kf's count resolution is one count in kf (0.7 to 2.3
// MHz a code over 255 codes at 5 GHz is 11 to 38 counts: 9 to 3 % of r).
// Reset: no scaling.
`timescale 1ns / 1ps

module rufel_bscale
  import rufel_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          kf_ok,
    input  logic [9:0]    kf,
    input  logic [9:0]    fine_ref,
    input  logic [IW-1:0] trk_beta,
    input  logic [IW-1:0] trk_alpha,
    output logic [IW-1:0] beta_trk,
    output logic [IW-1:0] alpha_trk,
    output logic [11:0]   r
);

  logic        busy, valid;
  logic [3:0]  i;
  logic [21:0] rem;       // FINE_REF << 8, minus what the quotient took
  logic [21:0] sub;
  assign sub = {12'h000, kf} << i;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      valid <= 1'b0;
      i     <= '0;
      rem   <= '0;
      r     <= '0;
    end else if (start) begin
      valid <= 1'b0;
      busy  <= kf_ok && (kf != 10'd0);
      i     <= 4'd11;
      rem   <= {4'h0, fine_ref, 8'h00};
      r     <= '0;
    end else if (busy) begin
      if (rem >= sub) begin
        rem <= rem - sub;
        r   <= r | (12'd1 << i);
      end
      if (i == 4'd0) begin
        busy  <= 1'b0;
        valid <= 1'b1;
      end else begin
        i <= i - 4'd1;
      end
    end
  end

  // saturation: the quotient's bits above bit 11 (FINE_REF / kf >= 16) would be lost
  logic        sat;
  assign sat = ({fine_ref, 8'h00} >= ({8'h00, kf} << 12));

  logic [11:0]    r_use;
  assign r_use = sat ? 12'hFFF : r;

  // x * r (Q4.8: the bits below 8 dropped), clamped to the field
  function automatic logic [IW-1:0] scale(input logic [IW-1:0] x, input logic [11:0] rr);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [IW+11:0] prod;   // its bits below 8 are dropped (r is Q4.8)
    /* verilator lint_on UNUSEDSIGNAL */
    prod = {12'h000, x} * {{IW{1'b0}}, rr};
    return (|prod[IW+11:IW+8]) ? {IW{1'b1}} : prod[IW+7:8];
  endfunction

  logic use_r;
  assign use_r     = valid && (fine_ref != 10'd0);
  assign beta_trk  = use_r ? scale(trk_beta, r_use)  : trk_beta;
  assign alpha_trk = use_r ? scale(trk_alpha, r_use) : trk_alpha;

endmodule
