// RUFEL loop filter (clk_ref domain, rising edge): proportional-integral on the bang-bang
// decision, with the fine code's fraction dithered by a first-order delta-sigma.
//
//   e[n]  = -1 if late = 1 (reference first: the DCO is slow; a higher fine code lowers the
//           frequency, so a late decision must lower fn), +1 if late = 0
//   I[n]  = clip(I[n-1] + alpha*e[n], 0, 255)                   integrator, Q8.20 codes
//   y[n]  = I[n] + beta*e[n]                                    y = beta*e + alpha*sum(e)
//   v[n]  = y[n] + r[n-1];  fn[n] = clip(floor(v[n]), 0, 255);  r[n] = v[n] - floor(v[n])
//
// so the mean of fn follows y (first-order noise shaping of the fraction at f_ref). late is
// sampled on the rising edge of clk_ref and fn changes right after that same edge.
// rail_lo / rail_hi: the last update of I was clipped at 0 / at the top. The top is 255.0,
// the highest fine code, not 256 - 2^-20: from 255.0 up fn is 255 whatever the fraction, so
// a higher I would only delay rail_hi (by 1/alpha updates: 512 at the TRACK gain).
// tests/logic/tb_rufel_logic.sv checks every update against this law, rails included.
// Reset: I = INT_RST, r = 0, fn = floor(INT_RST).
`timescale 1ns / 1ps

module rufel_pi
  import rufel_pkg::*;
#(
    parameter logic [IW-1:0] INT_RST = RST_PRESET_INT  // integrator at reset, Q8.20
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          load,      // I = load_val, r = 0, fn = floor(load_val)
    input  logic [IW-1:0] load_val,
    input  logic          update,    // one PI update with late
    input  logic          late,
    input  logic [IW-1:0] beta,
    input  logic [IW-1:0] alpha,
    output logic [7:0]    fn,
    output logic [IW-1:0] integ,
    output logic          rail_lo,
    output logic          rail_hi
);

  localparam logic signed [IW+1:0] I_TOP = {2'b00, TOP_INT};  // 255.0

  logic [IFB-1:0] r;  // dither residue, fraction of a code

  logic signed [IW+1:0] i_sum;   // I + alpha*e, before clipping
  logic signed [IW+1:0] i_new;
  logic signed [IW+2:0] y;
  logic signed [IW+2:0] v;
  logic [7:0]           fn_new;

  assign i_sum = late ? $signed({2'b00, integ}) - $signed({2'b00, alpha})
                      : $signed({2'b00, integ}) + $signed({2'b00, alpha});
  assign i_new = (i_sum < 0) ? '0 : (i_sum > I_TOP) ? I_TOP : i_sum;
  assign y = late ? {i_new[IW+1], i_new} - $signed({3'b000, beta})
                  : {i_new[IW+1], i_new} + $signed({3'b000, beta});
  assign v = y + $signed({{(IW + 3 - IFB) {1'b0}}, r});
  assign fn_new = (v < 0) ? 8'd0
                : (v[IW+2:IFB] > 11'd255) ? 8'd255  // v >= 0 here
                : v[IFB+7:IFB];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ   <= INT_RST;
      r       <= '0;
      fn      <= INT_RST[IW-1:IFB];
      rail_lo <= 1'b0;
      rail_hi <= 1'b0;
    end else if (load) begin
      integ   <= load_val;
      r       <= '0;
      fn      <= load_val[IW-1:IFB];
      rail_lo <= 1'b0;
      rail_hi <= 1'b0;
    end else if (update) begin
      integ   <= i_new[IW-1:0];
      r       <= v[IFB-1:0];
      fn      <= fn_new;
      rail_lo <= (i_sum < 0);
      rail_hi <= (i_sum > I_TOP);
    end
  end

endmodule
