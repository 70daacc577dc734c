// RUFEL model bench: the chip's logic (rufel_logic, as built from rtl/) behind a register
// writer that follows a schedule, for the model's cold start and relock runs under d_cosim
// (Icarus). Ports as rtl/rufel_cosim.sv (one input and one output vector):
//
//   din[15] clk_ref  din[14] clk_div  din[13] rst_n  din[12] late  din[11:0] jc[11:0]
//   dout[31:26] bd[5:0]  dout[25:18] fn[7:0]  dout[17:13] ratio[4:0]  dout[12:9] s[3:0]
//   dout[8:5] df[3:0]    dout[4] fcnt_en  dout[3] dco_en  dout[2] bias_en  dout[1] lock
//   dout[0] irq
//
// The schedule comes as plusargs +wrN:CYCLE:ADDR:DATA (N = 0, 1, ... in order; CYCLE the
// rising clk_ref edge, counted from the first after rst_n rises as 1, that takes the write;
// ADDR and DATA in hex; a ':' since d_cosim's argument list reads a '=' as an expression).
// One write a cycle at most; the register port is idle otherwise. The logic keeps its own
// reset values (rufel_pkg); RATIO_LAT = 0 for the transistor divider's latency 0.
// Each write is printed ("model_cosim write ADDR DATA at edge CYCLE") and a missing or
// garbled entry stops the run with $fatal.
`timescale 1ns / 1ps

module model_cosim
  import rufel_pkg::*;
#(
    parameter int RATIO_LAT = 0,
    parameter int CODE_LAT  = 1
) (
    input  logic [15:0] din,
    output logic [31:0] dout
);
  localparam int NW = 16;

  logic clk_ref, clk_div, rst_n, late;
  logic [11:0] jc;
  assign {clk_ref, clk_div, rst_n, late, jc} = din;

  int          w_cyc [NW];
  logic [4:0]  w_addr[NW];
  logic [31:0] w_data[NW];
  int          nw;

  initial begin
    string arg, key;
    int c, a, d, n;
    nw = 0;
    for (int i = 0; i < NW; i++) begin
      key = $sformatf("wr%0d:%%s", i);
      if (!$value$plusargs(key, arg)) break;
      n = $sscanf(arg, "%d:%h:%h", c, a, d);
      if (n != 3 || c < 1 || a > 31) $fatal(1, "model_cosim: garbled write '%s'", arg);
      if (i > 0 && c <= w_cyc[i-1]) $fatal(1, "model_cosim: writes out of order at '%s'", arg);
      w_cyc[i] = c; w_addr[i] = 5'(a); w_data[i] = 32'(d);
      nw = i + 1;
    end
    if (nw == 0) $fatal(1, "model_cosim: no write scheduled (+wr0:CYCLE:ADDR:DATA)");
  end

  // ---- the writer: edges counted from the first rising clk_ref edge after rst_n rises ----
  logic [4:0]  addr;
  logic [31:0] wdata;
  logic        wr;
  int          edge_n, next;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      edge_n <= 0;
      next   <= 0;
      wr     <= 1'b0;
      addr   <= 5'h0;
      wdata  <= 32'h0;
    end else begin
      edge_n <= edge_n + 1;
      // the write set up here is taken on the next edge, number edge_n + 1
      if (next < nw && w_cyc[next] == edge_n + 2) begin
        wr    <= 1'b1;
        addr  <= w_addr[next];
        wdata <= w_data[next];
        next  <= next + 1;
        $display("model_cosim write %h %h at edge %0d", w_addr[next], w_data[next], edge_n + 2);
      end else begin
        wr <= 1'b0;
      end
    end
  end

  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0] bd;
  logic [7:0] fn;
  logic [4:0] ratio;
  logic [3:0] s, df;
  logic fcnt_en, dco_en, bias_en, lock, irq;

  rufel_logic #(
      .RATIO_LAT(RATIO_LAT),
      .CODE_LAT (CODE_LAT)
  ) u_logic (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .late(late), .jc(jc),
      .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
      .bd(bd), .fn(fn), .ratio(ratio), .s(s), .df(df),
      .fcnt_en(fcnt_en), .dco_en(dco_en), .bias_en(bias_en), .lock(lock), .irq(irq)
  );

  assign dout = {bd, fn, ratio, s, df, fcnt_en, dco_en, bias_en, lock, irq};
endmodule
