// RUFEL fcnt receiver (clk_ref domain, rising edge): the counter's 12-bit Johnson code jc,
// through a two-flop synchroniser a bit, decoded to its step 0..23, and the increment
// between two successive samples, modulo 24 (2 DCO cycles a step, 48 a wrap).
//
// Johnson code of step k (fcnt: jc0' = not jc11, jci' = jc(i-1)): for k = 0..12 the bits
// jc0 .. jc(k-1) are 1 (jc11 = 0 below k = 12); for k = 13..23 the bits jc0 .. jc(k-13) are
// 0 and the rest 1 (jc11 = 1). So k = ones(jc) while jc11 = 0, else 24 - ones(jc). One bit
// changes a step, so a sample taken during a change is one of the two neighbouring steps.
//
// Timing: s1 samples jc on edge n, s2 holds it after edge n+1, s3 holds the sample before;
// inc after edge m is the steps between the samples of edges m-3 and m-2. An increment
// used on edge e (the value from before e) is thus the steps between the samples of edges
// e-4 and e-3. The increment is right while the DCO makes fewer than 48 cycles a reference
// cycle (12 GHz at 250 MHz).
// Reset: every flop 0, inc = 0.
`timescale 1ns / 1ps

module rufel_jcnt (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] jc,
    output logic [4:0]  inc     // Johnson steps in one reference cycle, 0..23
);

  logic [11:0] s1, s2, s3;

  function automatic logic [4:0] step_of(input logic [11:0] c);
    logic [4:0] ones;
    ones = 5'd0;
    for (int i = 0; i < 12; i++) ones = ones + {4'b0000, c[i]};
    return c[11] ? (5'd24 - ones) : ones;
  endfunction

  logic [4:0] k2, k3;
  logic [5:0] d;
  assign k2 = step_of(s2);
  assign k3 = step_of(s3);
  assign d  = {1'b0, k2} - {1'b0, k3};  // -23..23 as 6-bit two's complement

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1  <= '0;
      s2  <= '0;
      s3  <= '0;
      inc <= '0;
    end else begin
      s1  <= jc;
      s2  <= s1;
      s3  <= s2;
      inc <= d[5] ? 5'(d + 6'd24) : d[4:0];
    end
  end

endmodule
