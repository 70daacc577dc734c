// RUFEL model bench: the chip's logic (rufel_logic, as built from rtl/) behind a register
// writer that follows a schedule, for the model's cold start and relock runs under d_cosim
// (Icarus). Ports as rtl/rufel_cosim.sv (one input and one output vector):
//
//   din[15] clk_ref  din[14] clk_div  din[13] rst_n  din[12] late  din[11:0] jc[11:0]
//   dout[31:26] bd[5:0]  dout[25:18] fn[7:0]  dout[17:13] ratio[4:0]  dout[12:9] s[3:0]
//   dout[8:5] df[3:0]    dout[4] fcnt_en  dout[3] dco_en  dout[2] dh  dout[1] lock
//   dh: the logic's divider hold (its relock's realignment), in place of rufel_cosim's
//           bias_en, which no model deck reads (the DTC's bias is fitted); the deck wires it
//           to the model core's divider (bench/model.sp, model::cold_deck)
//   dout[0] stop (the run's outcome is known; below), where rufel_cosim has irq: the writer
//           polls STATUS in place of the interrupt, and d_cosim's Icarus bridge hangs on an
//           output vector wider than 32 bits, so the flag takes irq's place
//
// The schedule comes as plusargs +wrN:CYCLE:ADDR:DATA (N = 0, 1, ... in order; CYCLE the
// rising clk_ref edge that takes the write, counted as the logic's clk_ref domain counts
// them: edge 1 is the first edge that the logic's register port takes, the third rising
// edge after rst_n rises, since the logic's reset synchroniser (rufel_sync2, SYNC = 2 edges)
// holds that domain in reset through the first two, and a write there is lost;
// ADDR and DATA in hex; a ':' since d_cosim's argument list reads a '=' as an expression).
// One write a cycle at most; the register port is idle otherwise. The logic keeps its own
// reset values (rufel_pkg) and its own parameter defaults, as a chip team instantiates it.
// Each write is printed ("model_cosim write ADDR DATA at edge CYCLE") and a missing or
// garbled entry stops the run with $fatal.
//
// Readback (+rb:FILE): between writes the register port reads STATUS and RB_G on alternate
// cycles, as a chip team polls them (rdata is a combinational read of addr, sampled on each
// rising clk_ref edge before the edge updates anything), and a line goes to FILE whenever
// the value read differs from the last one of that register:
//   S EDGE T_PS STATUS_HEX     STATUS (rufel_pkg: [3:0] state, [4] lock, [7] cal_fail, ...)
//   G EDGE T_PS G_HEX          RB_G, the g in use on the clk_ref side, Q2.14
// EDGE as the writes count them (the reads before edge 1 come out as 0 and -1), T_PS the
// edge's time. Each line is flushed at once (the run
// may end without the block's final code). The value read on an edge holds from the edge
// before it (the port shows each register every second cycle).
//
// Stop (dout[0], which the deck turns into an analog node that ngspice's `stop when` reads):
// it rises, and stays high, once the run's outcome is known, and a line says why:
//   +stop_lock:N   after the last scheduled write has been taken, the lock output has been
//                  high on N rising clk_ref edges in a row ("model_cosim stop: lock held N
//                  edges at edge E")
//   +stop_fail     a STATUS read gives the state FAILED, which the logic leaves only on an
//                  FCW write ("model_cosim stop: FAILED read at edge E, status S")
// Without either plusarg it stays low and the run goes to its end.
`timescale 1ns / 1ps

module model_cosim
  import rufel_pkg::*;
(
    input  logic [15:0] din,
    output logic [31:0] dout
);
  localparam int NW = 16;

  logic clk_ref, clk_div, rst_n, late;
  logic [11:0] jc;
  assign {clk_ref, clk_div, rst_n, late, jc} = din;

  int          w_cyc [NW];
  int          rb_fd;
  int          stop_lock_n;
  bit          stop_fail;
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
    stop_lock_n = 0;
    if ($value$plusargs("stop_lock:%s", arg)) begin
      n = $sscanf(arg, "%d", stop_lock_n);
      if (n != 1 || stop_lock_n < 1) $fatal(1, "model_cosim: garbled stop_lock '%s'", arg);
    end
    stop_fail = $test$plusargs("stop_fail");
    rb_fd = 0;
    if ($value$plusargs("rb:%s", arg)) begin
      rb_fd = $fopen(arg, "w");
      if (rb_fd == 0) $fatal(1, "model_cosim: can't open the readback file '%s'", arg);
    end
  end

  // ---- the writer: edge_n counts the rising clk_ref edges after rst_n rises (raw); the
  // schedule's and the readback's edge numbers are raw - SYNC ----
  localparam int SYNC = 2;   // rufel_logic's reset synchroniser on clk_ref: two flops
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
      // this edge is raw edge_n + 1; the write set up here is taken on the next one, raw
      // edge_n + 2, the logic's edge_n + 2 - SYNC
      if (next < nw && w_cyc[next] == edge_n + 2 - SYNC) begin
        wr    <= 1'b1;
        addr  <= w_addr[next];
        wdata <= w_data[next];
        next  <= next + 1;
        $display("model_cosim write %h %h at edge %0d", w_addr[next], w_data[next], edge_n + 2 - SYNC);
      end else begin
        // idle: poll STATUS and RB_G on alternate cycles
        wr   <= 1'b0;
        addr <= edge_n[0] ? A_STATUS : A_RB_G;
      end
    end
  end

  logic [31:0] rdata;
  logic [5:0] bd;
  logic [7:0] fn;
  logic [4:0] ratio;
  logic [3:0] s, df;
  logic fcnt_en, dco_en, bias_en, lock, irq, dh;

  rufel_logic u_logic (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .late(late), .jc(jc),
      .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
      .bd(bd), .fn(fn), .ratio(ratio), .s(s), .df(df),
      .fcnt_en(fcnt_en), .dco_en(dco_en), .bias_en(bias_en), .lock(lock), .irq(irq), .dh(dh)
  );

  logic stop;
  assign dout = {bd, fn, ratio, s, df, fcnt_en, dco_en, dh, lock, stop};

  // ---- stop: lock held N edges after the last write, or FAILED read (header) ----
  int lock_run;
  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lock_run <= 0;
      stop     <= 1'b0;
    end else if (!stop) begin
      if (next >= nw && lock) lock_run <= lock_run + 1;
      else lock_run <= 0;
      if (stop_lock_n > 0 && next >= nw && lock && lock_run + 1 >= stop_lock_n) begin
        stop <= 1'b1;
        $display("model_cosim stop: lock held %0d edges at edge %0d", lock_run + 1, edge_n + 1 - SYNC);
      end
      if (stop_fail && !wr && addr == A_STATUS && rdata[3:0] == ST_FAILED) begin
        stop <= 1'b1;
        $display("model_cosim stop: FAILED read at edge %0d, status %08h", edge_n + 1 - SYNC, rdata);
      end
    end
  end

  // ---- readback: the value read on this edge (addr set on the edge before) ----
  logic [31:0] rb_status, rb_g;
  logic        rb_s_seen, rb_g_seen;
  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rb_s_seen <= 1'b0;
      rb_g_seen <= 1'b0;
    end else if (rb_fd != 0 && !wr) begin
      if (addr == A_STATUS && (!rb_s_seen || rdata != rb_status)) begin
        rb_status <= rdata;
        rb_s_seen <= 1'b1;
        $fwrite(rb_fd, "S %0d %.3f %08h\n", edge_n + 1 - SYNC, $realtime * 1000.0, rdata);
        $fflush(rb_fd);
      end
      if (addr == A_RB_G && (!rb_g_seen || rdata != rb_g)) begin
        rb_g      <= rdata;
        rb_g_seen <= 1'b1;
        $fwrite(rb_fd, "G %0d %.3f %08h\n", edge_n + 1 - SYNC, $realtime * 1000.0, rdata);
        $fflush(rb_fd);
      end
    end
  end
endmodule
