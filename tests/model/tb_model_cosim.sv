// Bench of the model bench's register writer and readback (model/model_cosim.sv) under plain
// Icarus: clk_ref and clk_div at 250 MHz (rising at 2, 6, 10 ... ns), rst_n released at 10.1 ns, late = 0,
// jc = 0. The writes and the readback file come as plusargs (tests/model/test_readback.tcl
// gives them and reads the file). Runs to 2 us.
`timescale 1ns / 1ps
module tb_model_cosim;
  logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0;
  logic [31:0] dout;  // [0] the writer's stop flag
  always #2.0 clk_ref = ~clk_ref;
  always #2.0 clk_div = ~clk_div;
  initial begin
    #10.1 rst_n = 1'b1;
    #1990 $finish;
  end
  model_cosim u_w (.din({clk_ref, clk_div, rst_n, 1'b0, 12'h000}), .dout(dout));
endmodule
