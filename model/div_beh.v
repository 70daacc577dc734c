// RUFEL behavioural divider, co-simulated by d_cosim (Verilator).
//
//   in  = {ck, p4, p3, p2, p1, p0}   ck: the DCO clock; p: the ratio code
//   out = {div_r}
//
// Each rising DCO edge counts. The edge that ends a count is a div_r rising edge, so div_r is
// DCO-edge aligned (the bridges add a fixed few picoseconds, like a retiming flop's clock to
// output). As the transistor divider (divider bench, latency_cycles = 0), the ratio sampled on
// div_r rising edge k sets the number of DCO cycles from edge k to edge k+1; plusarg +lat=1
// gives a pipeline of one cycle (edge k+1 to k+2, the ratio waiting in r_next), for a
// deck whose logic is built with RATIO_LAT = 1. Ratios below 8 count 8, the bottom of the
// chain's range. div_r stays high for `hi` DCO cycles (plusarg +hi=, default 3; the contract
// asks at least 2 high and 4 low).
`timescale 1ps/1fs
module div_beh(input wire [5:0] in, output reg [0:0] out);
  wire       ck = in[5];
  wire [4:0] p  = in[4:0];
  integer    hi;      // DCO cycles that div_r stays high
  integer    lat;     // 0: the chip's divider; 1: one cycle of pipeline
  integer    cnt;     // DCO edges left before the next div_r edge
  integer    k;       // DCO edges since the last div_r edge
  reg  [4:0] r_next;  // ratio sampled on the last div_r edge, used from the next one

  function integer counted(input [4:0] r);
    counted = (r < 5'd8) ? 8 : {27'd0, r};
  endfunction

  initial begin
    if (!$value$plusargs("hi=%d", hi)) hi = 3;
    if (!$value$plusargs("lat=%d", lat)) lat = 0;
    cnt = 1;              // the first DCO edge is a div_r edge
    k = 0;
    r_next = 5'd20;
    out = 1'b0;
  end

  always @(posedge ck) begin
    if (cnt <= 1) begin
      out[0] <= 1'b1;
      k <= 1;
      cnt <= (lat == 0) ? counted(p) : counted(r_next);
      r_next <= p;
    end else begin
      cnt <= cnt - 1;
      if (k == hi) out[0] <= 1'b0;
      k <= k + 1;
    end
  end
endmodule
