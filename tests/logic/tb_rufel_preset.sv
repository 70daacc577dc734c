// Self-checking Icarus bench of the co-simulation wrapper's preset form (LOAD = 0), built the
// way a loop bench builds it: rufel_cosim is a top level of its own with its values given by
// iverilog -P rufel_cosim.NAME=value, and this bench, the other top level, gets the same
// values by -P tb_rufel_preset.NAME=value (rtl/Makefile, target preset) and drives the
// wrapper's din from outside. It checks the registers in reset (the presets, FCW and G after
// the write-side clamps) and, over three resets (rst_n low from time zero, as d_cosim
// starts; then twice asserted between clock edges while running):
//   - while in reset: bd = BAND, fn = the preset fine code, ratio = FCW's integer part, code
//     88, dco_en = bias_en = 0;
//   - rising edges of clk_ref counted from the first after rst_n rises: bd = BAND on every
//     edge; edges 1 and 2 leave fn, the integrator, dco_en and bias_en as in reset; edge 3 is
//     the first PI update and from there fn and the integrator follow a model written from
//     the loop filter's equations (ACQUIRE gains for ACQ_CYCLES updates, then TRACK), with
//     dco_en = bias_en = 1;
//   - falling edges of clk_div counted the same way: edges 1 and 2 leave ratio and code as in
//     reset; from edge 3 ratio, s and df follow a model of the MASH-1 and the DTC code with
//     its requantiser, from acc = 0, with the preset FCW and G after the register clamps;
//   - no output bit is x or z at any check once each clock has given two edges;
//   - fcnt_en and irq stay 0; lock stays 0 for the first ACQ_CYCLES + 80 updates (the lock
//     detector's first two windows after ACQUIRE) and, under the bench's pseudo-random
//     decisions (quiet windows), is 1 from 16 edges later on; each value is unchanged just
//     before the next edge of its clock.
// The presets must differ from the plain reset values (a build that lost its -P values
// fails) and equal the wrapper's. Prints "reset_unknown = N" (output bits x or z at a check),
// "failures = N" and "preset_a: N passed, N failed" (CASE = 0) or "preset_b: ..." (CASE = 1).
`timescale 1ns / 1ps

module tb_rufel_preset
  import rufel_pkg::*;
#(
    parameter int CASE = 0,
    // the wrapper's values, in the register formats (the same -P values as rufel_cosim's)
    parameter logic [31:0] FCW        = {11'h0, RST_FCW},
    parameter logic [31:0] BAND       = {26'h0, RST_BAND},
    parameter logic [31:0] PRESET_INT = {4'h0, RST_PRESET_INT},
    parameter logic [31:0] G          = {16'h0, RST_G},
    parameter logic [31:0] ACQ_BETA   = {4'h0, RST_ACQ_BETA},
    parameter logic [31:0] ACQ_ALPHA  = {4'h0, RST_ACQ_ALPHA},
    parameter logic [31:0] TRK_BETA   = {4'h0, RST_TRK_BETA},
    parameter logic [31:0] TRK_ALPHA  = {4'h0, RST_TRK_ALPHA},
    parameter logic [31:0] ACQ_CYCLES = {16'h0, RST_ACQ_CYCLES},
    parameter logic [31:0] CTRL       = 32'h0000_0005
);

  // ------------------------------------------------------------------ clocks and inputs
  logic clk_ref = 1'b0, clk_div = 1'b0;
  always #2.0 clk_ref = ~clk_ref;    // 250 MHz reference
  always #2.031 clk_div = ~clk_div;  // ~246 MHz divider clock: the phase drifts
  logic rst_n = 1'b0;                // low from time zero, no falling edge
  logic late = 1'b0;

  // The wrapper is the other top level: its input port is driven from here.
  assign rufel_cosim.din = {clk_ref, clk_div, rst_n, late, 12'h000};

  wire [31:0] dout = rufel_cosim.dout;
  wire [5:0]  o_bd = dout[31:26];
  wire [7:0]  o_fn = dout[25:18];
  wire [4:0]  o_ratio = dout[17:13];
  wire [7:0]  o_code = {dout[12:9], dout[8:5]};  // 16*s + df
  wire        o_fcnt_en = dout[4], o_dco_en = dout[3], o_bias_en = dout[2];
  wire        o_lock = dout[1], o_irq = dout[0];

  // late: a fixed pseudo-random sequence, changed on the falling edge of clk_ref
  logic [15:0] lfsr = 16'hACE1;
  always @(negedge clk_ref) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    late <= lfsr[0];
  end

  // ------------------------------------------------------------------ checking
  int failures = 0, checks = 0, unknown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string where);
    int n = 0;
    for (int i = 0; i < 32; i++) if (dout[i] === 1'bx || dout[i] === 1'bz) n++;
    unknown += n;
    check(n == 0, $sformatf("%s: %0d unknown output bits (%b)", where, n, dout));
  endtask

  // ------------------------------------------------------------------ expected values
  // Register values after the write-side clamps (rufel_pkg header: FCW integer part 16..24,
  // g 0.75..1.35 = 0x3000..0x5666).
  localparam int INT_E  = (FCW[20:16] < 16) ? 16 : (FCW[20:16] > 24) ? 24 : int'(FCW[20:16]);
  localparam int FRAC_E = int'(FCW[15:0]);
  localparam int G_E    = (G[15:0] < 16'h3000) ? 16'h3000
                        : (G[15:0] > 16'h5666) ? 16'h5666 : int'(G[15:0]);
  localparam bit RUN_E  = CTRL[0];
  localparam bit HOLD_E = CTRL[1];
  // the integrator at start: PRESET_INT with preset, mid-scale 128.0 without
  localparam logic [27:0] INT0_Q = CTRL[2] ? PRESET_INT[27:0] : 28'h800_0000;
  localparam int FN0_E = int'(INT0_Q[27:20]);

  localparam real TOP = 256.0 - 1.0 / 1048576.0;

  function automatic real q20(input logic [31:0] v);
    return real'(v[27:0]) / 1048576.0;
  endfunction

  // PI model (the loop filter's equations, rufel_pi header)
  real m_i, m_r;
  int  m_fn, m_upd;

  task automatic pi_reset();
    m_i   = q20({4'h0, INT0_Q});
    m_r   = 0.0;
    m_fn  = FN0_E;
    m_upd = 0;
  endtask

  task automatic pi_step(input bit l);
    real e, beta, alpha, isum, y, v, fl;
    e     = l ? -1.0 : 1.0;
    beta  = (m_upd >= int'(ACQ_CYCLES[15:0])) ? q20(TRK_BETA) : q20(ACQ_BETA);
    alpha = (m_upd >= int'(ACQ_CYCLES[15:0])) ? q20(TRK_ALPHA) : q20(ACQ_ALPHA);
    isum  = m_i + alpha * e;
    m_i   = (isum < 0.0) ? 0.0 : (isum > TOP) ? TOP : isum;
    y     = m_i + beta * e;
    v     = y + m_r;
    fl    = $floor(v);
    m_r   = v - fl;
    m_fn  = (fl < 0.0) ? 0 : (fl > 255.0) ? 255 : int'(fl);
    m_upd++;
  endtask

  // MASH-1 and DTC code model (rufel_divctl header), default latencies (D = 0): the step taken
  // on a falling edge sends N = int + carry(acc + frac) and the code of the acc it leaves,
  //   x = 88 + 128*g*(1/2 - acc) = 88 + G*(32768 - A)/2^23  (g = G/2^14, acc = A/2^16),
  //   code = clip(floor(x + rq), 0, 175), rq = frac(x + rq), in units of 2^-23.
  int     m_acc, m_ratio, m_code;
  longint m_rq;

  task automatic mash_reset();
    m_acc   = 0;
    m_rq    = 0;
    m_ratio = INT_E;
    m_code  = 88;
  endtask

  task automatic mash_step();
    longint x, cf;
    int sum;
    sum     = m_acc + FRAC_E;
    m_ratio = INT_E + sum / 65536;
    m_acc   = sum % 65536;
    x       = (longint'(88) <<< 23) + longint'(G_E) * longint'(32768 - m_acc) + m_rq;
    cf      = x >>> 23;                     // floor
    m_rq    = x - (cf <<< 23);
    m_code  = (cf < 0) ? 0 : (cf > 175) ? 175 : int'(cf);
  endtask

  // ------------------------------------------------------------------ edge-by-edge checks
  bit on = 1'b0;     // rst_n high and checking
  int kref = 0, kdiv = 0;
  int lock_seen = 0;   // edges with lock = 1 in the present run
  int fn_e2 = -1, fn_e3 = -1;
  real i_e2 = -1.0;

  // clk_ref domain: the values before the edge are those expected since the last one; after
  // it, the model's.
  always @(posedge clk_ref) begin
    bit l;
    if (on) begin
      l = late;
      check(int'(o_fn) == m_fn && int'(o_bd) == int'(BAND[5:0]),
            $sformatf("ref edge %0d, before: fn %0d bd %0d moved off %0d, %0d", kref + 1,
                      o_fn, o_bd, m_fn, BAND[5:0]));
      kref++;
      if (kref >= 3 && RUN_E && !HOLD_E) pi_step(l);
      #0.1;
      if (rst_n) begin
        check_known($sformatf("ref edge %0d", kref));
        check(int'(o_fn) == m_fn, $sformatf("ref edge %0d: fn %0d, model %0d", kref, o_fn, m_fn));
        check(real'(rufel_cosim.u_logic.u_pi.integ) / 1048576.0 == m_i,
              $sformatf("ref edge %0d: integrator %f, model %f", kref,
                        real'(rufel_cosim.u_logic.u_pi.integ) / 1048576.0, m_i));
        check(int'(o_bd) == int'(BAND[5:0]), $sformatf("ref edge %0d: bd %0d", kref, o_bd));
        check(o_dco_en == (kref >= 3) && o_bias_en == (kref >= 3),
              $sformatf("ref edge %0d: dco_en %b bias_en %b", kref, o_dco_en, o_bias_en));
        // TRACK once ACQ_CYCLES updates are taken (at once if ACQ_CYCLES = 0)
        check(rufel_cosim.u_logic.u_seq.gear == (m_upd >= int'(ACQ_CYCLES[15:0])),
              $sformatf("ref edge %0d: gear %b after %0d updates", kref,
                        rufel_cosim.u_logic.u_seq.gear, m_upd));
        // the lock detector starts when ACQUIRE ends; its first verdict needs 64 decisions
        // and lock two quiet windows (SEQ_CFG default): never before 80 TRACK updates
        check(!o_fcnt_en && !o_irq, $sformatf("ref edge %0d: fcnt_en, irq", kref));
        check(!o_lock || (m_upd >= int'(ACQ_CYCLES[15:0]) + 80),
              $sformatf("ref edge %0d: lock %b after %0d updates", kref, o_lock, m_upd));
        if (o_lock) lock_seen++;
        if (kref == 2) begin
          fn_e2 = int'(o_fn);
          i_e2  = real'(rufel_cosim.u_logic.u_pi.integ) / 1048576.0;
        end
        if (kref == 3) fn_e3 = int'(o_fn);
      end
    end
  end

  always @(negedge clk_div) begin
    if (on) begin
      check(int'(o_ratio) == m_ratio && int'(o_code) == m_code,
            $sformatf("div edge %0d, before: ratio %0d code %0d moved off %0d, %0d", kdiv + 1,
                      o_ratio, o_code, m_ratio, m_code));
      kdiv++;
      if (kdiv >= 3) mash_step();
      #0.1;
      if (rst_n) begin
        check_known($sformatf("div edge %0d", kdiv));
        check(int'(o_ratio) == m_ratio && int'(o_code) == m_code,
              $sformatf("div edge %0d: ratio %0d code %0d, model %0d %0d", kdiv, o_ratio,
                        o_code, m_ratio, m_code));
      end
    end
  end

  // in reset: the preset values, dco_en and bias_en 0
  task automatic check_in_reset(input string where);
    check_known(where);
    check(int'(o_bd) == int'(BAND[5:0]) && int'(o_fn) == FN0_E,
          $sformatf("%s: bd %0d fn %0d (preset %0d, %0d)", where, o_bd, o_fn, BAND[5:0], FN0_E));
    check(int'(o_ratio) == INT_E && int'(o_code) == 88,
          $sformatf("%s: ratio %0d code %0d (%0d, 88)", where, o_ratio, o_code, INT_E));
    check(!o_dco_en && !o_bias_en && !o_fcnt_en && !o_lock && !o_irq,
          $sformatf("%s: enables and flags %b%b%b%b%b", where, o_fcnt_en, o_dco_en,
                    o_bias_en, o_lock, o_irq));
  endtask

  // release rst_n and follow the start for n reference cycles
  task automatic run_from_release(input string tag, input int n);
    int f0;
    f0 = failures;
    pi_reset();
    mash_reset();
    kref = 0;
    kdiv = 0;
    fn_e2 = -1;
    fn_e3 = -1;
    i_e2 = -1.0;
    lock_seen = 0;
    rst_n = 1'b1;
    on = 1'b1;
    repeat (n) @(negedge clk_ref);
    // the first update on edge 3, explicitly: edge 2 left the preset, edge 3 moved it
    check(fn_e2 == FN0_E && i_e2 == q20({4'h0, INT0_Q}),
          $sformatf("%s: after edge 2 fn %0d, integrator %f: still the preset", tag, fn_e2, i_e2));
    check(fn_e3 != FN0_E, $sformatf("%s: edge 3 (the first update) moved fn from %0d", tag, fn_e3));
    // random decisions are quiet windows: lock rises within 16 edges of the 80th update
    if (RUN_E && !HOLD_E && n - 2 > int'(ACQ_CYCLES[15:0]) + 96)
      check(lock_seen > 0 && lock_seen >= n - 4 - (int'(ACQ_CYCLES[15:0]) + 96),
            $sformatf("%s: lock seen on %0d edges", tag, lock_seen));
    check(kref >= n - 1 && m_upd == kref - 2 && kdiv > kref - 10,
          $sformatf("%s: %0d updates over %0d edges, %0d div edges", tag, m_upd, kref, kdiv));
    $display("info: %s: %0d rising clk_ref edges, %0d falling clk_div edges, %0d PI updates, %0d failures",
             tag, kref, kdiv, m_upd, failures - f0);
  endtask

  // ------------------------------------------------------------------ the run
  initial begin
    $timeformat(-9, 3, " ns", 0);
    $display("info: FCW %h BAND %h PRESET_INT %h G %h ACQ_BETA %h ACQ_ALPHA %h TRK_BETA %h",
             FCW, BAND, PRESET_INT, G, ACQ_BETA, ACQ_ALPHA, TRK_BETA);
    $display("info: TRK_ALPHA %h ACQ_CYCLES %h CTRL %h: ratio int %0d, g %h, start fn %0d",
             TRK_ALPHA, ACQ_CYCLES, CTRL, INT_E, G_E, FN0_E);

    // ---- the build: the preset form with this bench's values ----
    check(rufel_cosim.LOAD == 0, "the wrapper is built with LOAD = 0");
    check(rufel_cosim.FCW == FCW && rufel_cosim.BAND == BAND && rufel_cosim.PRESET_INT == PRESET_INT
          && rufel_cosim.G == G && rufel_cosim.ACQ_BETA == ACQ_BETA
          && rufel_cosim.ACQ_ALPHA == ACQ_ALPHA && rufel_cosim.TRK_BETA == TRK_BETA
          && rufel_cosim.TRK_ALPHA == TRK_ALPHA && rufel_cosim.ACQ_CYCLES == ACQ_CYCLES
          && rufel_cosim.CTRL == CTRL, "the wrapper and this bench have the same values");
    check(FCW[20:0] != RST_FCW && BAND[5:0] != RST_BAND && PRESET_INT[27:20] != RST_PRESET_INT[27:20]
          && G[15:0] != RST_G && TRK_BETA[27:0] != RST_TRK_BETA
          && ACQ_CYCLES[15:0] != RST_ACQ_CYCLES && CTRL[5:0] != RST_CTRL,
          "the presets differ from the plain reset values");
    check(RUN_E && !HOLD_E, "CTRL has run and not hold (this bench follows a running loop)");
    check(INT_E != 20 && FRAC_E != 0, "the preset FCW has another integer part and a fraction");

    // ---- 1. rst_n low from time zero: set after two edges of each clock ----
    #9.9;
    check_in_reset("in reset from time zero");
    // the registers hold the presets, FCW and G after the write-side clamps
    check(rufel_cosim.u_logic.u_regs.ctrl == CTRL[5:0]
          && rufel_cosim.u_logic.u_regs.fcw == {5'(INT_E), 16'(FRAC_E)}
          && rufel_cosim.u_logic.u_regs.band == BAND[5:0]
          && rufel_cosim.u_logic.u_regs.preset_int == PRESET_INT[27:0]
          && rufel_cosim.u_logic.u_regs.g == 16'(G_E)
          && rufel_cosim.u_logic.u_regs.acq_beta == ACQ_BETA[27:0]
          && rufel_cosim.u_logic.u_regs.acq_alpha == ACQ_ALPHA[27:0]
          && rufel_cosim.u_logic.u_regs.trk_beta == TRK_BETA[27:0]
          && rufel_cosim.u_logic.u_regs.trk_alpha == TRK_ALPHA[27:0]
          && rufel_cosim.u_logic.u_regs.acq_cycles == ACQ_CYCLES[15:0],
          "in reset: the registers hold the presets (FCW and G clamped)");
    #0.4;   // release at 10.3 ns, between clock edges
    run_from_release("release 1", 300);

    // ---- 2. asserted between edges while running, released at another phase ----
    #0.7 rst_n = 1'b0;
    on = 1'b0;
    #0.1 check_in_reset("reset asserted while running");
    #9.3 check_in_reset("in reset, clocks running");
    run_from_release("release 2", 300);

    // ---- 3. once more, released 1.3 ns after a falling edge of clk_ref ----
    #1.3 rst_n = 1'b0;
    on = 1'b0;
    #0.1 check_in_reset("reset asserted again");
    #13.2 check_in_reset("in reset again");
    run_from_release("release 3", 200);

    $display("reset_unknown = %0d", unknown);
    $display("failures = %0d", failures);
    $display("preset_%s: %0d passed, %0d failed", CASE ? "b" : "a", checks - failures, failures);
    $finish;
  end

  initial begin
    #100us;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
