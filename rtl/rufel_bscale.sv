// RUFEL proportional gain scaling per band (clk_ref domain, rising edge), review case R6.
//
// The DCO's fine step grows with the band (as f^2 for a capacitor bank), so a fixed TRACK
// proportional gain moves the edge more per decision in the top bands than in the bottom
// ones. The cold start's band search measures kf, the band's count at fine 0 minus its
// count at fine 255 over 32 reference cycles (Johnson steps, 2 DCO cycles each; rufel_band).
// The chip team writes FINE_REF: the kf at which TRK_BETA was set. Then
//
//   r = FINE_REF / kf   (Q4.8, by a 12-step restoring division, saturated at 4095/256)
//   beta_trk = TRK_BETA * r                                  (clamped to the 28-bit field)
//
// so that beta_trk * (fine step) is the same in every band. FINE_REF = 0 (its reset value),
// or no kf from the last cold start, leaves beta_trk = TRK_BETA (version 1's behaviour).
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
    output logic [IW-1:0] beta_trk,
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
  logic [IW+11:0] prod;
  logic [IW+3:0]  scaled;
  assign r_use  = sat ? 12'hFFF : r;
  assign prod   = {12'h000, trk_beta} * {{IW{1'b0}}, r_use};
  assign scaled = prod[IW+11:8];   // r is Q4.8: the bits below 8 are dropped
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] prod_lo;
  assign prod_lo = prod[7:0];
  /* verilator lint_on UNUSEDSIGNAL */
  assign beta_trk = (!valid || fine_ref == 10'd0) ? trk_beta
                  : (|scaled[IW+3:IW]) ? {IW{1'b1}} : scaled[IW-1:0];

endmodule
