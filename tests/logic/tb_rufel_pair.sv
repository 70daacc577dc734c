// End-to-end bench of the LMS pairing (review case L2) through the whole of rufel_logic:
// the acc leaving clk_div with each code (rufel_divctl), its crossing to clk_ref and the
// LMS's delay line. The clocks have the phase of lock: div_r rises 0.3 ns after each
// reference edge (its DTC crossing lands 3.7 ns later, on the next reference edge) and
// falls 0.5 ns after it. The analog side is an edge model with the default latencies (the
// IP's pg and divider): the code sampled on div_r rise k is edge k+1's, the ratio sampled on
// rise k sets the interval from edge k to k+1, and edge j's time error at the detector, in DCO periods, is
//   err_j = E_j - gd*code_j/128,   E_j = sum of the ratios so far - j*FCW
// (a higher code shortens the DTC delay; gd is the DTC's true gain, g*gd = 1 is right).
// Edge j is compared with reference edge j and its decision late_j = (err_j - c + n > 0),
// n of sd 0.01 and c a slow bang-bang servo on the mean (the loop's own phase), is set at
// the falling reference edge after it. Three devices, each in its own loop: the default
// PAIR_LAT (CODE_LAT + 2 = 3: rufel_logic's own default, so a wrong default fails here), 2
// and 4. Preset start with lms_en (CTRL 0x15), ACQUIRE 8 cycles,
// the TRACK mu raised to 2^-8 for the test. Cases, from g = 1.0 with gd = 1/1.1 and from
// g = 1.3 with gd = 1/1.1:
//   FCW 20.3125 and 20.5 (lag-1 correlation of acc -0.29 and -1): after 1500 cycles the
//   default device holds g within 2 % of 1.1 (mu 2^-8); each wrong pairing ends more than 5 % off or
//   at a clamp (with cal_fail).
// Prints "failures = N" and "pair: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_pair;
  import rufel_pkg::*;

  logic clk_ref = 1'b0, clk_div = 1'b0;
  always #2.0 clk_ref = ~clk_ref;
  initial begin
    #2.3;                                // rising reference edges at 2 + 4n ns
    forever begin
      clk_div = 1'b1;
      #0.5;
      clk_div = 1'b0;
      #3.5;
    end
  end

  logic        rst_n = 1'b0, wr = 1'b0;
  logic [4:0]  addr = 5'h0;
  logic [31:0] wdata = 32'h0;
  localparam int ND = 3;
  logic        late[ND];
  logic [4:0]  ratio[ND];
  logic [3:0]  s[ND], df[ND];
  logic [31:0] rdata[ND];

  // d0: the default pairing (CODE_LAT + 2 = 3)
  rufel_logic d0 (.clk_ref, .clk_div, .rst_n, .late(late[0]), .jc(12'h0),
      .addr, .wdata, .wr, .rdata(rdata[0]), .bd(), .fn(), .ratio(ratio[0]), .s(s[0]),
      .df(df[0]), .fcnt_en(), .dco_en(), .bias_en(), .lock(), .irq());
  rufel_logic #(.PAIR_LAT(2)) d1 (.clk_ref, .clk_div, .rst_n, .late(late[1]), .jc(12'h0),
      .addr, .wdata, .wr, .rdata(rdata[1]), .bd(), .fn(), .ratio(ratio[1]), .s(s[1]),
      .df(df[1]), .fcnt_en(), .dco_en(), .bias_en(), .lock(), .irq());
  rufel_logic #(.PAIR_LAT(4)) d2 (.clk_ref, .clk_div, .rst_n, .late(late[2]), .jc(12'h0),
      .addr, .wdata, .wr, .rdata(rdata[2]), .bd(), .fn(), .ratio(ratio[2]), .s(s[2]),
      .df(df[2]), .fcnt_en(), .dco_en(), .bias_en(), .lock(), .irq());

  `include "tb_check.svh"

  // ------------------------------------------------------------------ edge model
  real fcw_r = 20.3125;
  real gd = 1.0 / 1.1;
  int  seed = 3;
  localparam int NR = 8;
  int  code_s[ND][NR];     // code sampled on div rise k (edge k+1's), ring by k
  int  ratio_s[ND][NR];    // ratio sampled on div rise k (interval k -> k+1)
  real e_acc[ND];          // E_j
  real c_srv[ND];
  int  k = 0;              // div rise index
  bit  model_on = 1'b0;

  initial for (int d = 0; d < ND; d++) begin
    late[d] = 1'b0;
    e_acc[d] = 0.0;
    c_srv[d] = 0.0;
    for (int i = 0; i < NR; i++) begin code_s[d][i] = 88; ratio_s[d][i] = 20; end
  end

  always @(posedge clk_div) begin
    k++;
    for (int d = 0; d < ND; d++) begin
      code_s[d][k % NR]  = 16 * int'(s[d]) + int'(df[d]);
      ratio_s[d][k % NR] = int'(ratio[d]);
    end
  end

  // edge j is compared at the reference edge 3.7 ns after div rise j; its decision is set
  // at the falling reference edge after that
  always @(negedge clk_ref) begin
    real err, nz;
    int j;
    // div rise k came 0.3 ns after the last rising reference edge; its crossing is on the
    // next one, so the decision set now is on edge k - 1's crossing
    j = k - 1;
    if (model_on) begin
      for (int d = 0; d < ND; d++) begin
        e_acc[d] = e_acc[d] + real'(ratio_s[d][(j - 1 + NR) % NR]) - fcw_r;
        err = e_acc[d] - gd * real'(code_s[d][(j - 1 + NR) % NR]) / 128.0;
        nz = real'($dist_normal(seed, 0, 1000)) / 1000.0 * 0.01;
        late[d] = (err - c_srv[d] + nz > 0.0);
        c_srv[d] = c_srv[d] + (late[d] ? 0.002 : -0.002);
      end
    end
  end

  task automatic wreg(input logic [4:0] a, input logic [31:0] dt);
    @(negedge clk_ref);
    addr = a;
    wdata = dt;
    wr = 1'b1;
    @(posedge clk_ref);
    #0.1;
    wr = 1'b0;
  endtask

  function automatic real gq(input logic [15:0] v);
    return real'(v) / 16384.0;
  endfunction

  task automatic run_case(input logic [31:0] fw, input real fr, input logic [31:0] g0);
    real e;
    wreg(A_CTRL, 32'h0);
    model_on = 1'b0;
    wreg(A_FCW, fw);
    wreg(A_G, g0);
    wreg(A_ACQ_CYCLES, 32'd8);
    wreg(A_LMS_CFG, 32'h1006_0808);     // TRACK mu 2^-8 for this test
    repeat (30) @(negedge clk_ref);     // FCW and g across to clk_div
    fcw_r = fr;
    // the edge error starts from the present sums: re-zero it with the servo
    for (int d = 0; d < ND; d++) begin e_acc[d] = 0.0; c_srv[d] = 0.0; end
    model_on = 1'b1;
    repeat (20) @(negedge clk_ref);
    for (int d = 0; d < ND; d++) c_srv[d] = e_acc[d];
    wreg(A_CTRL, 32'h15);               // run + preset + lms_en
    repeat (1500) @(negedge clk_ref);
    e = gq(d0.g_work) / 1.1 - 1.0;
    check(e < 0.02 && e > -0.02 && !d0.cal_fail,
          $sformatf("FCW %.4f from g %.2f: default PAIR_LAT g = %.5f (1.1 within 2 %%)", fr,
                    gq(g0[15:0]), gq(d0.g_work)));
    e = gq(d1.g_work) / 1.1 - 1.0;
    check(e > 0.05 || e < -0.05 || d1.u_lms.at_clamp,
          $sformatf("FCW %.4f: PAIR_LAT 2 g = %.5f must be off", fr, gq(d1.g_work)));
    e = gq(d2.g_work) / 1.1 - 1.0;
    check(e > 0.05 || e < -0.05 || d2.u_lms.at_clamp,
          $sformatf("FCW %.4f: PAIR_LAT 4 g = %.5f must be off", fr, gq(d2.g_work)));
    $display("info: FCW %.4f from g %.2f, gd 1/1.1: g %.4f (default PAIR_LAT), %.4f (2), %.4f (4)",
             fr, gq(g0[15:0]), gq(d0.g_work), gq(d1.g_work), gq(d2.g_work));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    run_case(32'h0014_5000, 20.3125, 32'h4000);
    run_case(32'h0014_5000, 20.3125, 32'h5333);
    run_case(32'h0014_8000, 20.5, 32'h4000);
    report("pair", 0);
  end

  initial begin
    #1ms;
    $display("FAIL: time-out");
    report("pair", 1);
  end

endmodule
