// RUFEL logic co-simulation wrapper for ngspice's d_cosim (Icarus through ivlng, or a shared
// library that ngspice's vlnggen builds with Verilator). One input vector and one output
// vector, because vlnggen orders a module's ports its own way. The divider hold dh is not
// carried (the 32 bits are full): the decks built on this wrapper run preset starts with no
// FCW write, where dh stays low (model/model_cosim.sv carries it in bias_en's place).
// Both shims map the FIRST node
// of a d_cosim port list to the vector's MOST significant bit. The Icarus shim carries at
// most 32 bits a port: din has 16, dout 32.
//
//   din[15] clk_ref  din[14] clk_div  din[13] rst_n  din[12] late  din[11:0] jc[11:0]
//   dout[31:26] bd[5:0]  dout[25:18] fn[7:0]  dout[17:13] ratio[4:0]  dout[12:9] s[3:0]
//   dout[8:5] df[3:0]    dout[4] fcnt_en  dout[3] dco_en  dout[2] bias_en  dout[1] lock
//   dout[0] irq
//
// Two forms, by the parameter LOAD. Either way the register values are the parameters
// FCW .. CTRL below, in the register formats (rufel_pkg header), set at build time by
// iverilog -P rufel_cosim.NAME=value (decimal, or a sized literal such as 32'h00145000), or
// by -GNAME=value to Verilator; the integer part of FCW is clamped to 16..24 and G to
// 0.75..1.35 as a write would be.
//
// LOAD = 1 (default): a register loader. After rst_n is released (two rising edges of
// clk_ref), one register is written a reference cycle, in this order, each only if its value
// differs from its reset value: FCW, BAND, PRESET_INT, G, ACQ_BETA, ACQ_ALPHA, TRK_BETA,
// TRK_ALPHA, ACQ_CYCLES, LMS_CFG, LOCK_CFG, SEQ_CFG, FINE_CFG, then CTRL (default run + preset; 0x31,
// run + lms_en + irq_en, is the cold start). Under Icarus (not in a Verilator build) a
// plusarg in d_cosim's sim_args overrides a parameter, in hex, in the register's format:
//   +rufel_fcw= +rufel_band= +rufel_preset_int= +rufel_g= +rufel_acq_beta= +rufel_acq_alpha=
//   +rufel_trk_beta= +rufel_trk_alpha= +rufel_acq_cycles= +rufel_lms_cfg= +rufel_lock_cfg=
//   +rufel_seq_cfg= +rufel_fine_cfg= +rufel_ctrl=
// LMS_CFG, LOCK_CFG, SEQ_CFG and FINE_CFG default to their reset values, which leave the
// preset start as in version 1. FINE_CFG = FINE_REF | KF_PRESET << 16 (rufel_pkg header)
// scales both gears' gains by r = FINE_REF/KF_PRESET (ACQUIRE's bounded; rufel_bscale)
// in a preset start, as a cold start's search would with kf = KF_PRESET: the loop decks set
// FINE_REF (the model's 14) and the kf of the channel's band at their corner. In the loader
// form the division takes 13 edges from the FINE_CFG write, so the first updates after CTRL
// run with the gains as written; in the LOAD = 0 form r is ready at reset.
// While the registers load, bd and fn already show BAND and PRESET_INT (see rufel_seq).
// Counting rising edges of clk_ref from the first one after rst_n rises as edge 1, with W
// registers to write before CTRL: the writes are taken on edges 4 .. 3 + W, CTRL on edge
// 4 + W, and on edge 5 + W the loop starts (integrator loaded, dco_en and bias_en rise);
// its first PI update is on edge 6 + W.
//
// LOAD = 0: no loader. The parameters are the registers' reset values (CTRL default run +
// preset, so the loop is started by reset itself; rufel_logic's header), and the register
// port is idle. A plusarg can't change a reset value: under Icarus a +rufel_ plusarg stops
// the simulation with $fatal rather than be ignored (under d_cosim that stops the Verilog
// side alone: ngspice runs on with the outputs frozen, prints the FATAL line and exits 0,
// so a bench reads its log). CTRL with run but no preset (e.g. 0x31) makes reset start the
// cold start (BIAS, then the band search on jc; rufel_pkg's header); with run + preset (the
// default):
//   while rst_n is low and after: bd = BAND, fn = PRESET_INT's integer part (the preset
//     fine code; mid-scale 128 if CTRL has run without preset), ratio = FCW's integer part,
//     s = 5 and df = 8 (code 88), dco_en = bias_en = 0, the FCW and G of the parameters in
//     both clock domains.
//   clk_ref, rising edges counted from the first one after rst_n rises as edge 1: the reset
//     synchroniser releases after edge 2. Edge 3 is the first PI update (late sampled on
//     edge 3, fn may change right after it; ACQUIRE gains, or TRACK if ACQ_CYCLES = 0), and
//     dco_en and bias_en rise right after edge 3. ACQUIRE lasts ACQ_CYCLES updates (edges
//     3 .. 2 + ACQ_CYCLES), TRACK gains from edge 3 + ACQ_CYCLES.
//   clk_div, falling edges counted from the first one after rst_n rises as edge 1: the
//     reset synchroniser releases after edge 2. Falling edge 3 takes the MASH's first step
//     from acc = 0 with the preset FCW and G: ratio, s, df change right after it (with the
//     default latencies ratio leaves N[1] = int + carry(frac) and the code that of acc = 0,
//     floor(88 + 64*g) with the requantiser's residue at 0; rufel_divctl).
// Each clock must run for its domain to leave reset: the clk_div domain waits for div_r.
//
// Either form: rst_n must see a falling edge, or stay low over two rising edges of clk_ref
// and two falling edges of clk_div, to clear every flop.
`timescale 1ns / 1ps

module rufel_cosim
  import rufel_pkg::*;
#(
    parameter logic [31:0] FCW        = {11'h0, RST_FCW},
    parameter logic [31:0] BAND       = {26'h0, RST_BAND},
    parameter logic [31:0] PRESET_INT = {4'h0, RST_PRESET_INT},
    parameter logic [31:0] G          = {16'h0, RST_G},
    parameter logic [31:0] ACQ_BETA   = {4'h0, RST_ACQ_BETA},
    parameter logic [31:0] ACQ_ALPHA  = {4'h0, RST_ACQ_ALPHA},
    parameter logic [31:0] TRK_BETA   = {4'h0, RST_TRK_BETA},
    parameter logic [31:0] TRK_ALPHA  = {4'h0, RST_TRK_ALPHA},
    parameter logic [31:0] ACQ_CYCLES = {16'h0, RST_ACQ_CYCLES},
    parameter logic [31:0] LMS_CFG    = RST_LMS_CFG,
    parameter logic [31:0] LOCK_CFG   = RST_LOCK_CFG,
    parameter logic [31:0] SEQ_CFG    = RST_SEQ_CFG,
    parameter logic [31:0] FINE_CFG   = {6'h0, RST_KF_PRESET, 6'h0, RST_FINE_REF},
    parameter logic [31:0] CTRL       = 32'h0000_0005,  // run + preset
    parameter int LOAD      = 1,  // 1: the register loader; 0: the values are reset values
    parameter int RATIO_LAT = 0,
    parameter int CODE_LAT  = 1
) (
    input  logic [15:0] din,
    output logic [31:0] dout
);

  // ---- unpack ----
  logic clk_ref, clk_div, rst_n, late;
  logic [11:0] jc;
  assign {clk_ref, clk_div, rst_n, late, jc} = din;

  // ---- the register port ----
  logic [4:0]  addr;
  logic [31:0] wdata;
  logic        wr;

  generate
    if (LOAD != 0) begin : g_load
      localparam int NE = 14;  // table entries

      // ---- the table: addresses, values (parameters, then plusargs), reset values ----
      logic [4:0]    tab_addr[NE];
      logic [31:0]   tab_val [NE];
      logic [31:0]   tab_rst [NE];
      logic [NE-1:0] init_pending;

`ifndef VERILATOR
      logic [31:0] pa;  // plusarg value
`endif

      initial begin
        tab_addr[0] = A_FCW;        tab_val[0] = FCW;        tab_rst[0] = {11'h0, RST_FCW};
        tab_addr[1] = A_BAND;       tab_val[1] = BAND;       tab_rst[1] = {26'h0, RST_BAND};
        tab_addr[2] = A_PRESET_INT; tab_val[2] = PRESET_INT; tab_rst[2] = {4'h0, RST_PRESET_INT};
        tab_addr[3] = A_G;          tab_val[3] = G;          tab_rst[3] = {16'h0, RST_G};
        tab_addr[4] = A_ACQ_BETA;   tab_val[4] = ACQ_BETA;   tab_rst[4] = {4'h0, RST_ACQ_BETA};
        tab_addr[5] = A_ACQ_ALPHA;  tab_val[5] = ACQ_ALPHA;  tab_rst[5] = {4'h0, RST_ACQ_ALPHA};
        tab_addr[6] = A_TRK_BETA;   tab_val[6] = TRK_BETA;   tab_rst[6] = {4'h0, RST_TRK_BETA};
        tab_addr[7] = A_TRK_ALPHA;  tab_val[7] = TRK_ALPHA;  tab_rst[7] = {4'h0, RST_TRK_ALPHA};
        tab_addr[8] = A_ACQ_CYCLES; tab_val[8] = ACQ_CYCLES; tab_rst[8] = {16'h0, RST_ACQ_CYCLES};
        tab_addr[9] = A_LMS_CFG;    tab_val[9] = LMS_CFG;    tab_rst[9] = RST_LMS_CFG;
        tab_addr[10] = A_LOCK_CFG;  tab_val[10] = LOCK_CFG;  tab_rst[10] = RST_LOCK_CFG;
        tab_addr[11] = A_SEQ_CFG;   tab_val[11] = SEQ_CFG;   tab_rst[11] = RST_SEQ_CFG;
        tab_addr[12] = A_FINE_CFG;  tab_val[12] = FINE_CFG;
        tab_rst[12] = {6'h0, RST_KF_PRESET, 6'h0, RST_FINE_REF};
        tab_addr[13] = A_CTRL;      tab_val[13] = CTRL;      tab_rst[13] = {26'h0, RST_CTRL};
`ifndef VERILATOR
        // Plusargs: Icarus only (a library from vlnggen is given no command line, and a
        // Verilator model stops on $value$plusargs without one).
        pa = 32'h0;
        if ($value$plusargs("rufel_fcw=%h", pa))        tab_val[0] = pa;
        if ($value$plusargs("rufel_band=%h", pa))       tab_val[1] = pa;
        if ($value$plusargs("rufel_preset_int=%h", pa)) tab_val[2] = pa;
        if ($value$plusargs("rufel_g=%h", pa))          tab_val[3] = pa;
        if ($value$plusargs("rufel_acq_beta=%h", pa))   tab_val[4] = pa;
        if ($value$plusargs("rufel_acq_alpha=%h", pa))  tab_val[5] = pa;
        if ($value$plusargs("rufel_trk_beta=%h", pa))   tab_val[6] = pa;
        if ($value$plusargs("rufel_trk_alpha=%h", pa))  tab_val[7] = pa;
        if ($value$plusargs("rufel_acq_cycles=%h", pa)) tab_val[8] = pa;
        if ($value$plusargs("rufel_lms_cfg=%h", pa))    tab_val[9] = pa;
        if ($value$plusargs("rufel_lock_cfg=%h", pa))   tab_val[10] = pa;
        if ($value$plusargs("rufel_seq_cfg=%h", pa))    tab_val[11] = pa;
        if ($value$plusargs("rufel_fine_cfg=%h", pa))   tab_val[12] = pa;
        if ($value$plusargs("rufel_ctrl=%h", pa))       tab_val[13] = pa;
`endif
        for (int i = 0; i < NE; i++) init_pending[i] = (tab_val[i] != tab_rst[i]);
      end

      // ---- loader (clk_ref, rising edge) ----
      logic          rst_ld_n;
      logic [NE-1:0] pending;
      logic [3:0]    next_i;
      logic          any;

      rufel_sync2 #(.NEG(1'b0)) u_rst_ld (
          .clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ld_n)
      );

      // lowest pending entry
      always_comb begin
        next_i = 4'd0;
        any    = 1'b0;
        for (int i = NE - 1; i >= 0; i--) begin
          if (pending[i]) begin
            next_i = 4'(i);
            any    = 1'b1;
          end
        end
      end

      always_ff @(posedge clk_ref or negedge rst_ld_n) begin
        if (!rst_ld_n) begin
          pending <= init_pending;
          wr      <= 1'b0;
          addr    <= 5'h0;
          wdata   <= 32'h0;
        end else begin
          wr <= any;
          if (any) begin
            addr            <= tab_addr[next_i];
            wdata           <= tab_val[next_i];
            pending[next_i] <= 1'b0;
          end
        end
      end
    end else begin : g_preset
      // The values are the reset values (parameters of rufel_logic below): the port is idle.
      assign addr  = 5'h0;
      assign wdata = 32'h0;
      assign wr    = 1'b0;
`ifndef VERILATOR
      initial begin
        if ($test$plusargs("rufel_"))
          $fatal(1, "rufel_cosim: LOAD = 0 takes its values as build parameters",
                 " (iverilog -P rufel_cosim.NAME=value); a +rufel_ plusarg can't set them");
      end
`endif
    end
  endgenerate

  // ---- the logic ----
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] rdata;  // the register port's read side has no pin on the co-simulation
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0] bd;
  logic [7:0] fn;
  logic [4:0] ratio;
  logic [3:0] s, df;
  logic fcnt_en, dco_en, bias_en, lock, irq;

  // LOAD = 0: the table's values are the registers' reset values (rufel_logic clamps FCW
  // and G as a write would); LOAD = 1: the plain reset values, the loader writes the rest.
  localparam bit PRE = (LOAD == 0);

  /* verilator lint_off UNUSEDSIGNAL */
  logic dh_nc;
  /* verilator lint_on UNUSEDSIGNAL */
  rufel_logic #(
      .RATIO_LAT      (RATIO_LAT),
      .CODE_LAT       (CODE_LAT),
      .CTRL_RST       (PRE ? CTRL[5:0]           : RST_CTRL),
      .FCW_RST        (PRE ? FCW[20:0]           : RST_FCW),
      .BAND_RST       (PRE ? BAND[5:0]           : RST_BAND),
      .PRESET_INT_RST (PRE ? PRESET_INT[IW-1:0]  : RST_PRESET_INT),
      .G_RST          (PRE ? G[GW-1:0]           : RST_G),
      .ACQ_BETA_RST   (PRE ? ACQ_BETA[IW-1:0]    : RST_ACQ_BETA),
      .ACQ_ALPHA_RST  (PRE ? ACQ_ALPHA[IW-1:0]   : RST_ACQ_ALPHA),
      .TRK_BETA_RST   (PRE ? TRK_BETA[IW-1:0]    : RST_TRK_BETA),
      .TRK_ALPHA_RST  (PRE ? TRK_ALPHA[IW-1:0]   : RST_TRK_ALPHA),
      .ACQ_CYCLES_RST (PRE ? ACQ_CYCLES[15:0]    : RST_ACQ_CYCLES),
      .LMS_CFG_RST    (PRE ? LMS_CFG             : RST_LMS_CFG),
      .LOCK_CFG_RST   (PRE ? LOCK_CFG            : RST_LOCK_CFG),
      .SEQ_CFG_RST    (PRE ? SEQ_CFG             : RST_SEQ_CFG),
      .FINE_REF_RST   (PRE ? FINE_CFG[9:0]       : RST_FINE_REF),
      .KF_PRESET_RST  (PRE ? FINE_CFG[25:16]     : RST_KF_PRESET)
  ) u_logic (
      .clk_ref(clk_ref),
      .clk_div(clk_div),
      .rst_n  (rst_n),
      .late   (late),
      .jc     (jc),
      .addr   (addr),
      .wdata  (wdata),
      .wr     (wr),
      .rdata  (rdata),
      .bd     (bd),
      .fn     (fn),
      .ratio  (ratio),
      .s      (s),
      .df     (df),
      .fcnt_en(fcnt_en),
      .dco_en (dco_en),
      .bias_en(bias_en),
      .lock   (lock),
      .irq    (irq),
      .dh     (dh_nc)    // not carried: preset starts without FCW writes never raise it
  );

  assign dout = {bd, fn, ratio, s, df, fcnt_en, dco_en, bias_en, lock, irq};

endmodule
