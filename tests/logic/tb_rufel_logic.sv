// Self-checking Icarus bench of rufel_logic: registers and clamps, MASH-1 ratio and acc,
// the DTC code (sign, value at acc = 1/2, requantisation mean, clamps), the latencies of
// ratio and code against a divider + DTC edge model, the PI filter against a model written
// from its equations (late runs, gear change, hold, rails), preset and plain starts, the
// time an FCW write takes to cross to clk_div, and the edges on which each output may
// change. Prints "failures = N" and "logic: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_logic;
  import rufel_pkg::*;

  // ------------------------------------------------------------------ clocks and inputs
  logic clk_ref = 1'b0, clk_div = 1'b0;
  bit   div_on = 1'b1;
  always #2.0 clk_ref = ~clk_ref;                 // 250 MHz reference
  initial forever begin                           // ~246 MHz divider clock, free-running
    #2.031;
    if (div_on) clk_div = ~clk_div;
  end

  logic        rst_n = 1'b0, late = 1'b0, wr = 1'b0;
  logic [11:0] jc = 12'h0;
  logic [4:0]  addr = 5'h0;
  logic [31:0] wdata = 32'h0;

  // ------------------------------------------------------------------ devices
  // 0: default latencies (ratio k -> interval k..k+1, code k -> edge k+1)
  // 1: RATIO_LAT = 1; 2: RATIO_LAT = 2; 3: RATIO_LAT = 0, CODE_LAT = 2 (ratio delayed)
  // 4: default latencies, g clamps opened to 0..3.99 to reach the code clamps
  localparam int NI = 5;
  function automatic int rlat(input int i);
    case (i)
      1: return 1;
      2: return 2;
      default: return 0;
    endcase
  endfunction
  function automatic int clat(input int i);
    return (i == 3) ? 2 : 1;
  endfunction

  logic [31:0] rdata0, rdata4;
  logic [5:0]  bd0;
  logic [7:0]  fn0;
  logic        fcnt_en0, dco_en0, bias_en0, lock0, irq0;
  logic [4:0]  ratio0, ratio1, ratio2, ratio3, ratio4;
  logic [3:0]  s0, s1, s2, s3, s4, df0, df1, df2, df3, df4;

  rufel_logic dut0 (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata(rdata0),
      .bd(bd0), .fn(fn0), .ratio(ratio0), .s(s0), .df(df0), .fcnt_en(fcnt_en0),
      .dco_en(dco_en0), .bias_en(bias_en0), .lock(lock0), .irq(irq0)
  );
  rufel_logic #(.RATIO_LAT(1)) dut1 (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata(),
      .bd(), .fn(), .ratio(ratio1), .s(s1), .df(df1), .fcnt_en(), .dco_en(), .bias_en(),
      .lock(), .irq()
  );
  rufel_logic #(.RATIO_LAT(2)) dut2 (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata(),
      .bd(), .fn(), .ratio(ratio2), .s(s2), .df(df2), .fcnt_en(), .dco_en(), .bias_en(),
      .lock(), .irq()
  );
  rufel_logic #(.RATIO_LAT(0), .CODE_LAT(2)) dut3 (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata(),
      .bd(), .fn(), .ratio(ratio3), .s(s3), .df(df3), .fcnt_en(), .dco_en(), .bias_en(),
      .lock(), .irq()
  );
  rufel_logic #(.G_MIN(16'h0000), .G_MAX(16'hFFFF)) dut4 (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata(rdata4),
      .bd(), .fn(), .ratio(ratio4), .s(s4), .df(df4), .fcnt_en(), .dco_en(), .bias_en(),
      .lock(), .irq()
  );

  function automatic int ratio_of(input int i);
    case (i)
      0: return int'(ratio0);
      1: return int'(ratio1);
      2: return int'(ratio2);
      3: return int'(ratio3);
      default: return int'(ratio4);
    endcase
  endfunction

  function automatic int code_of(input int i);
    case (i)
      0: return 16 * int'(s0) + int'(df0);
      1: return 16 * int'(s1) + int'(df1);
      2: return 16 * int'(s2) + int'(df2);
      3: return 16 * int'(s3) + int'(df3);
      default: return 16 * int'(s4) + int'(df4);
    endcase
  endfunction

  // ------------------------------------------------------------------ checking
  `include "tb_check.svh"

  // ------------------------------------------------------------------ register port
  // One write: set up on a falling edge, taken on the next rising edge; returns just after
  // that rising edge.
  task automatic wreg(input logic [4:0] a, input logic [31:0] d);
    @(negedge clk_ref);
    addr  = a;
    wdata = d;
    wr    = 1'b1;
    @(posedge clk_ref);
    #0.1;
    wr = 1'b0;
  endtask

  // rdata is a combinational read: no clock edge passes here.
  task automatic rreg(input logic [4:0] a, output logic [31:0] d0, output logic [31:0] d4);
    addr = a;
    #0.1;
    d0 = rdata0;
    d4 = rdata4;
  endtask

  task automatic do_reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    late  = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
  endtask

  task automatic settle(input int n);  // let the handshake carry FCW and g across
    repeat (n) @(negedge clk_ref);
  endtask

  // ------------------------------------------------------------------ output edge rules
  // ratio, s, df may change only at a falling edge of clk_div; fn, bd, dco_en only at a
  // rising edge of clk_ref (or at reset).
  realtime t_div_fall = -1.0, t_ref_rise = -1.0;
  always @(negedge clk_div) t_div_fall = $realtime;
  always @(posedge clk_ref) t_ref_rise = $realtime;
  int edge_viol_div = 0, edge_viol_ref = 0;
  always @(ratio0 or s0 or df0) if (rst_n && $realtime != t_div_fall) edge_viol_div++;
  always @(fn0 or bd0 or dco_en0 or bias_en0) if (rst_n && $realtime != t_ref_rise) edge_viol_ref++;

  // ------------------------------------------------------------------ divider-edge record
  // At rising edge k of clk_div the analog side samples ratio and code: the divider takes
  // ratio for the interval ending at edge k + RATIO_LAT + 1, the PG takes the code for the
  // DTC edge of edge k + CODE_LAT.
  localparam int NK = 2048;
  bit rec = 1'b0;
  int krec = 0;
  int rs[NI*NK];
  int cs[NI*NK];
  always @(posedge clk_div) begin
    if (rec && krec < NK) begin
      for (int i = 0; i < NI; i++) begin
        rs[i*NK+krec] = ratio_of(i);
        cs[i*NK+krec] = code_of(i);
      end
      krec++;
    end
  end

  task automatic record(input int n);
    krec = 0;
    rec  = 1'b1;
    wait (krec >= n);
    rec = 1'b0;
  endtask

  // Edge model: edge j is due at j*FCW DCO periods; it comes at sum(N) plus the DTC delay
  // -code/128 periods (a higher code shortens the delay). With the DTC gain g1 = g the
  // error err_j = E_j - code_j/128, E_j = sum(N) - j*FCW, obeys err_j + (g - 1)*E_j =
  // const - q_j/128, q_j the requantiser's step error (|q| < 1). Returns its peak to peak.
  function automatic real edge_pp(input int i, input int rl, input int cl, input int n,
                                  input real fcw, input real g);
    int nend[NK+8];
    int cat[NK+8];
    int j0, j1;
    real e, err, lo, hi;
    for (int k = 0; k < NK + 8; k++) begin
      nend[k] = -1;
      cat[k]  = -1;
    end
    for (int k = 0; k < n; k++) begin
      if (k + rl + 1 < NK + 8) nend[k+rl+1] = rs[i*NK+k];
      if (k + cl < NK + 8) cat[k+cl] = cs[i*NK+k];
    end
    j0 = (rl + 1 > cl) ? rl + 1 : cl;
    j1 = (rl + 1 < cl) ? n - 1 + rl + 1 : n - 1 + cl;
    e  = 0.0;
    lo = 1.0e9;
    hi = -1.0e9;
    for (int j = j0; j <= j1; j++) begin
      if (j > j0) e = e + real'(nend[j]) - fcw;
      err = e - real'(cat[j]) / 128.0 + (g - 1.0) * e;
      if (err < lo) lo = err;
      if (err > hi) hi = err;
    end
    return hi - lo;
  endfunction

  // ------------------------------------------------------------------ falling-edge pairs
  // acc of the code leaving on a falling edge (read before the edge updates it) and that code.
  localparam int NP = 4096;
  bit pair_on = 1'b0;
  int np = 0;
  int pacc0[NP], pcode0[NP], pacc4[NP], pcode4[NP], pratio0[NP], pmash0[NP];
  always @(negedge clk_div) begin
    if (pair_on && np < NP) begin
      pacc0[np] = int'(dut0.u_div.acc_code);
      pacc4[np] = int'(dut4.u_div.acc_code);
      #0.05;
      pcode0[np]  = code_of(0);
      pcode4[np]  = code_of(4);
      pratio0[np] = int'(ratio0);
      pmash0[np]  = int'(dut0.u_div.acc_q);  // acc of the step the ratio just left with
      np++;
    end
  end

  task automatic pairs(input int n);
    np = 0;
    pair_on = 1'b1;
    wait (np >= n);
    pair_on = 1'b0;
  endtask

  function automatic real xcode(input int acc, input int gq);  // 88 + 128*g*(1/2 - acc)
    return 88.0 + 128.0 * (real'(gq) / 16384.0) * (0.5 - real'(acc) / 65536.0);
  endfunction

  // ------------------------------------------------------------------ PI model
  real m_i, m_r, m_ab, m_aa, m_tb, m_ta;
  int  m_fn, m_upd, m_acq;
  bit  m_rail_lo, m_rail_hi;
  localparam real TOP = 255.0;    // rufel_pi: the integrator clips at the highest fine code

  function automatic real q20(input logic [31:0] v);
    return real'(v[27:0]) / 1048576.0;
  endfunction

  task automatic m_load(input real i0);
    m_i = i0;
    m_r = 0.0;
    m_fn = int'($floor(i0));
    m_upd = 0;
    m_rail_lo = 1'b0;
    m_rail_hi = 1'b0;
  endtask

  task automatic m_step(input bit l);
    real e, beta, alpha, isum, y, v, fl;
    e = l ? -1.0 : 1.0;
    beta  = (m_upd >= m_acq) ? m_tb : m_ab;
    alpha = (m_upd >= m_acq) ? m_ta : m_aa;
    isum = m_i + alpha * e;
    m_rail_lo = (isum < 0.0);
    m_rail_hi = (isum > TOP);
    m_i = (isum < 0.0) ? 0.0 : (isum > TOP) ? TOP : isum;
    y  = m_i + beta * e;
    v  = y + m_r;
    fl = $floor(v);
    m_r = v - fl;
    m_fn = (fl < 0.0) ? 0 : (fl > 255.0) ? 255 : int'(fl);
    m_upd++;
  endtask

  task automatic pi_compare(input string tag);
    real ri;
    ri = real'(dut0.u_pi.integ) / 1048576.0;
    check(int'(fn0) == m_fn, $sformatf("%s: fn %0d, model %0d", tag, fn0, m_fn));
    check(ri == m_i, $sformatf("%s: integrator %f, model %f", tag, ri, m_i));
    check(dut0.u_pi.rail_lo == m_rail_lo && dut0.u_pi.rail_hi == m_rail_hi,
          $sformatf("%s: rails %b%b, model %b%b", tag, dut0.u_pi.rail_lo, dut0.u_pi.rail_hi,
                    m_rail_lo, m_rail_hi));
    check(dut0.u_seq.gear == (m_upd >= m_acq),
          $sformatf("%s: gear %b after %0d updates", tag, dut0.u_seq.gear, m_upd));
  endtask

  // Drive late for one reference cycle, step the model, compare after the rising edge.
  task automatic pi_cycle(input bit l, input bit upd, input string tag);
    @(negedge clk_ref);
    late = l;
    @(posedge clk_ref);
    #0.1;
    if (upd) m_step(l);
    pi_compare(tag);
  endtask

  // A register write while the loop runs: its rising edge is a PI update (with the present
  // late) when the old CTRL allowed one.
  task automatic pi_wreg(input logic [4:0] a, input logic [31:0] d, input bit upd_old,
                         input string tag);
    @(negedge clk_ref);
    addr  = a;
    wdata = d;
    wr    = 1'b1;
    @(posedge clk_ref);
    #0.1;
    wr = 1'b0;
    if (upd_old) m_step(late);
    pi_compare(tag);
  endtask

  // ------------------------------------------------------------------ the run
  logic [31:0] r0, r4;
  int   i, n, lo_seen, hi_seen, nmatch, bad, sum_r, cmin, cmax;
  real  pp, sx, sc, x;
  int   fn_before, fn_mid, t_wr, seen;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    do_reset();

    // ---- 1. reset values and ID ----
    rreg(A_ID, r0, r4);         check(r0 == ID_VALUE, "ID");
    rreg(A_CTRL, r0, r4);       check(r0 == 32'h0, "CTRL reset");
    rreg(A_FCW, r0, r4);        check(r0 == 32'h0014_0000, "FCW reset 20.0");
    rreg(A_BAND, r0, r4);       check(r0 == 32'd32, "BAND reset");
    rreg(A_PRESET_INT, r0, r4); check(r0 == 32'h0800_0000, "PRESET_INT reset 128.0");
    rreg(A_G, r0, r4);          check(r0 == 32'h4000, "G reset 1.0");
    rreg(A_ACQ_CYCLES, r0, r4); check(r0 == 32'd128, "ACQ_CYCLES reset");
    rreg(A_STATUS, r0, r4);     check(r0[3:0] == ST_RESET && r0[10:4] == 7'h0, "STATUS reset");
    check(dco_en0 == 1'b0 && bias_en0 == 1'b0, "dco_en, bias_en 0 when not running");
    check(fcnt_en0 == 1'b0 && lock0 == 1'b0 && irq0 == 1'b0, "fcnt_en, lock, irq 0 when not running");
    check(ratio0 == 5'd20 && s0 == 4'd9 && df0 == 4'd8, "FCW 20.0, acc 0, g 1: ratio 20, code 152");

    // ---- 2. write clamps and plain read-back ----
    wreg(A_FCW, 32'h000A_1234); rreg(A_FCW, r0, r4);
    check(r0 == 32'h0010_1234, $sformatf("FCW int 10 clamps to 16: %h", r0));
    wreg(A_FCW, 32'h001E_8000); rreg(A_FCW, r0, r4);
    check(r0 == 32'h0018_8000, $sformatf("FCW int 30 clamps to 24: %h", r0));
    wreg(A_FCW, 32'hFFF5_0001); rreg(A_FCW, r0, r4);
    check(r0 == 32'h0015_0001, $sformatf("FCW upper bits ignored: %h", r0));
    wreg(A_G, 32'h0000_8000); rreg(A_G, r0, r4);
    check(r0 == 32'h5666, $sformatf("G 2.0 clamps to 1.35 (0x5666): %h", r0));
    check(r4 == 32'h8000, $sformatf("G 2.0 kept with the clamps opened: %h", r4));
    wreg(A_G, 32'h0000_1000); rreg(A_G, r0, r4);
    check(r0 == 32'h3000, $sformatf("G 0.25 clamps to 0.75 (0x3000): %h", r0));
    wreg(A_G, 32'h0000_4666); rreg(A_G, r0, r4);
    check(r0 == 32'h4666, $sformatf("G 1.1 kept: %h", r0));
    wreg(A_BAND, 32'hFFFF_FFD1); rreg(A_BAND, r0, r4);
    check(r0 == 32'h11, $sformatf("BAND 6 bits: %h", r0));
    wreg(A_STATUS, 32'hFFFF_FFFF); rreg(A_STATUS, r0, r4);
    check(r0[3:0] == ST_RESET && r0[10:4] == 7'h0, "STATUS ignores writes");
    wreg(A_LMS_CFG, 32'hA5A5_5A5A); rreg(A_LMS_CFG, r0, r4);
    check(r0 == 32'hA5A5_5A5A, "LMS_CFG stored");
    wreg(A_LOCK_CFG, 32'h1234_5678); rreg(A_LOCK_CFG, r0, r4);
    check(r0 == 32'h1234_5678, "LOCK_CFG stored");
    wreg(A_SEQ_CFG, 32'h8765_4321); rreg(A_SEQ_CFG, r0, r4);
    check(r0 == 32'h8765_4321, "SEQ_CFG stored");
    wreg(A_LMS_CFG, RST_LMS_CFG);
    wreg(A_LOCK_CFG, RST_LOCK_CFG);
    wreg(A_SEQ_CFG, RST_SEQ_CFG);
    rreg(A_IRQ, r0, r4);        check(r0 == 32'h0, "IRQ reset 0");
    rreg(5'h1F, r0, r4);        check(r0 == 32'h0, "unmapped reads 0");

    // ---- 3. MASH-1: ratio and acc from acc = 0, FCW 20.3125 and 20.25 ----
    begin : mash
      static int exp3125[16] = '{20, 20, 20, 21, 20, 20, 21, 20, 20, 21, 20, 20, 21, 20, 20, 21};
      static int exp25[4] = '{20, 20, 20, 21};
      int s0i;
      do_reset();                       // acc = 0, FCW 20.0
      wreg(A_FCW, 32'h0014_5000);       // 20.3125
      pairs(400);
      // first step with the new fraction
      s0i = -1;
      for (int k = 0; k < np; k++) if (s0i < 0 && pmash0[k] != 0) s0i = k;
      check(s0i > 0, "FCW 20.3125 reached the clk_div domain");
      bad = 0;
      for (int k = 0; k < 32; k++) begin
        if (pratio0[s0i+k] != exp3125[k%16]) bad++;
        if (pmash0[s0i+k] != ((k + 1) * 16'h5000) % 65536) bad++;
      end
      check(bad == 0, $sformatf("FCW 20.3125: ratio and acc from acc = 0 (%0d wrong)", bad));
      bad = 0;
      for (int k = s0i; k + 16 <= np; k++) begin
        sum_r = 0;
        for (int m = 0; m < 16; m++) sum_r += pratio0[k+m];
        if (sum_r != 325) bad++;
      end
      check(bad == 0, $sformatf("FCW 20.3125: every 16 ratios sum to 325 (%0d windows off)", bad));
      lo_seen = 99; hi_seen = 0;
      for (int k = s0i; k < np; k++) begin
        if (pratio0[k] < lo_seen) lo_seen = pratio0[k];
        if (pratio0[k] > hi_seen) hi_seen = pratio0[k];
      end
      check(lo_seen == 20 && hi_seen == 21, "FCW 20.3125: ratio in 20..21");

      do_reset();
      wreg(A_FCW, 32'h0014_4000);       // 20.25
      pairs(300);
      s0i = -1;
      for (int k = 0; k < np; k++) if (s0i < 0 && pmash0[k] != 0) s0i = k;
      check(s0i > 0, "FCW 20.25 reached the clk_div domain");
      bad = 0;
      for (int k = 0; k < 16; k++) begin
        if (pratio0[s0i+k] != exp25[k%4]) bad++;
        if (pmash0[s0i+k] != ((k + 1) * 16'h4000) % 65536) bad++;
      end
      check(bad == 0, $sformatf("FCW 20.25: ratio and acc from acc = 0 (%0d wrong)", bad));
      bad = 0;
      for (int k = s0i; k + 4 <= np; k++) begin
        sum_r = 0;
        for (int m = 0; m < 4; m++) sum_r += pratio0[k+m];
        if (sum_r != 81) bad++;
      end
      check(bad == 0, $sformatf("FCW 20.25: every 4 ratios sum to 81 (%0d windows off)", bad));
      // step recurrence on a fraction with no short period (FCW 24 + 0x9E37/2^16: 24..25)
      wreg(A_FCW, 32'h0018_9E37);
      settle(30);
      pairs(500);
      bad = 0;
      for (int k = 1; k < np; k++) begin
        if (pmash0[k] != (pmash0[k-1] + 16'h9E37) % 65536) bad++;
        if (pratio0[k] != 24 + ((pmash0[k-1] + 16'h9E37) >= 65536 ? 1 : 0)) bad++;
      end
      check(bad == 0, $sformatf("FCW 24.618: acc recurrence and carry (%0d wrong)", bad));
    end

    // ---- 4. DTC code: sign and 88 at acc = 1/2 (g = 1), FCW 20.5 ----
    do_reset();
    wreg(A_FCW, 32'h0014_8000);
    settle(30);
    pairs(200);
    lo_seen = 0; hi_seen = 0; bad = 0;
    for (int k = 0; k < np; k++) begin
      if (pacc0[k] == 16'h8000) begin lo_seen++; if (pcode0[k] != 88) bad++; end
      else if (pacc0[k] == 0)   begin hi_seen++; if (pcode0[k] != 152) bad++; end
      else bad++;
    end
    check(lo_seen > 50 && hi_seen > 50 && bad == 0,
          $sformatf("FCW 20.5, g 1: code 88 at acc 1/2, 152 at acc 0 (%0d/%0d seen, %0d wrong)",
                    lo_seen, hi_seen, bad));

    // ---- 5. code formula, sign and requantisation mean: FCW 20.3125, g 1.1 ----
    wreg(A_FCW, 32'h0014_5000);
    wreg(A_G, 32'h0000_4666);           // 1.0999756
    settle(30);
    pairs(2000);
    bad = 0; sx = 0.0; sc = 0.0; nmatch = 0;
    for (int k = 0; k < np; k++) begin
      x = xcode(pacc0[k], 16'h4666);
      if (real'(pcode0[k]) <= x - 1.0 || real'(pcode0[k]) >= x + 1.0) bad++;
      if (real'(pcode0[k]) != $floor(x + 0.5)) nmatch++;  // differs from plain rounding
      sx += x;
      sc += real'(pcode0[k]);
    end
    check(bad == 0, $sformatf("g 1.1: |code - x| < 1 on every edge (%0d off)", bad));
    $display("info: g 1.1, FCW 20.3125: sum(code) - sum(x) = %.5f over %0d edges", sc - sx, np);
    check(sc - sx > -1.0 && sc - sx < 1.0,
          $sformatf("g 1.1: sum(code) - sum(x) = %f over %0d edges (|.| < 1)", sc - sx, np));
    check(nmatch > np / 10, $sformatf("g 1.1: the fraction is dithered, not rounded (%0d of %0d)",
                                      nmatch, np));
    // sign: code falls as acc rises (R1)
    begin : sign
      real mc[16];
      int cnt[16];
      for (int m = 0; m < 16; m++) begin mc[m] = 0.0; cnt[m] = 0; end
      for (int k = 0; k < np; k++) begin
        mc[pacc0[k] / 4096] += real'(pcode0[k]);
        cnt[pacc0[k] / 4096]++;
      end
      bad = 0;
      for (int m = 1; m < 16; m++)
        if (cnt[m] > 0 && cnt[m-1] > 0 && mc[m] / cnt[m] >= mc[m-1] / cnt[m-1]) bad++;
      check(bad == 0, "code falls as acc rises");
    end

    // ---- 6. latencies against the divider + DTC edge model ----
    begin : lat
      // the last FCW leaves x with 9 fraction bits, so the requantiser's error is in play
      static real fcws[4] = '{20.3125, 20.0 + 1.0 / 128.0, 20.25, 20.0 + 40503.0 / 65536.0};
      static logic [31:0] fcwr[4] = '{32'h0014_5000, 32'h0014_0200, 32'h0014_4000,
                                      32'h0014_9E37};
      for (int f = 0; f < 4; f++) begin
        wreg(A_FCW, fcwr[f]);
        wreg(A_G, 32'h0000_4000);
        settle(30);
        record(1200);
        for (int d = 0; d < 4; d++) begin
          pp = edge_pp(d, rlat(d), clat(d), 1200, fcws[f], 1.0);
          check(pp < 2.0 / 128.0 + 1e-9,
                $sformatf("FCW %f, RATIO_LAT %0d CODE_LAT %0d: edge error %f pp (< 2/128)",
                          fcws[f], rlat(d), clat(d), pp));
          $display("info: FCW %.7f RATIO_LAT %0d CODE_LAT %0d: edge error %.5f Tdco pp",
                   fcws[f], rlat(d), clat(d), pp);
        end
        // the model is sharp: the default device read with the wrong latencies fails
        pp = edge_pp(0, 1, 1, 1200, fcws[f], 1.0);
        check(pp > 0.2, $sformatf("FCW %f: wrong ratio latency shows %f pp", fcws[f], pp));
        pp = edge_pp(0, 0, 2, 1200, fcws[f], 1.0);
        check(pp > 0.2, $sformatf("FCW %f: wrong code latency shows %f pp", fcws[f], pp));
      end
      // g = 1.1 scales the correction: err + (g - 1)*E stays flat, err alone does not
      wreg(A_FCW, 32'h0014_9E37);
      wreg(A_G, 32'h0000_4666);
      settle(30);
      record(1200);
      pp = edge_pp(0, 0, 1, 1200, 20.0 + 40503.0 / 65536.0, 18022.0 / 16384.0);
      check(pp < 2.0 / 128.0 + 1e-9, $sformatf("g 1.1: scaled edge error %f pp", pp));
      $display("info: FCW 20.6180267 g 1.0999756: edge error less (g - 1)*E %.5f Tdco pp", pp);
      pp = edge_pp(0, 0, 1, 1200, 20.0 + 40503.0 / 65536.0, 1.0);
      check(pp > 0.08, $sformatf("g 1.1: unscaled model shows %f pp", pp));
    end

    // ---- 7. code clamps ----
    do_reset();                         // acc = 0: acc in 1/16 steps from here
    wreg(A_FCW, 32'h0014_1000);         // 20.0625: acc in 1/16 steps
    wreg(A_G, 32'h0000_8000);           // device 0: 1.35; device 4: 2.0
    settle(30);
    pairs(400);
    bad = 0; lo_seen = 0; hi_seen = 0; cmin = 999; cmax = -1;
    for (int k = 0; k < np; k++) begin
      x = xcode(pacc4[k], 16'h8000);
      if (pcode4[k] < 0 || pcode4[k] > 175) bad++;
      if (x <= -1.0) begin lo_seen++; if (pcode4[k] != 0) bad++; end
      else if (x >= 176.0) begin hi_seen++; if (pcode4[k] != 175) bad++; end
      else if (real'(pcode4[k]) <= x - 1.0 || real'(pcode4[k]) >= x + 1.0) bad++;
      // device 0 at g = 1.35 stays inside 0..175 with no clamp acting
      x = xcode(pacc0[k], 16'h5666);
      if (real'(pcode0[k]) <= x - 1.0 || real'(pcode0[k]) >= x + 1.0) bad++;
      if (pcode0[k] < cmin) cmin = pcode0[k];
      if (pcode0[k] > cmax) cmax = pcode0[k];
    end
    check(bad == 0 && lo_seen > 0 && hi_seen > 0,
          $sformatf("code clamps at 0 and 175 (g 2.0: %0d low, %0d high, %0d wrong)",
                    lo_seen, hi_seen, bad));
    check(cmin >= 0 && cmax <= 175 && cmax >= 170,
          $sformatf("g 1.35: codes %0d..%0d inside 0..175", cmin, cmax));
    wreg(A_G, 32'h0000_3000);           // g 0.75
    settle(30);
    pairs(100);
    cmin = 999; cmax = -1;
    for (int k = 0; k < np; k++) begin
      if (pcode0[k] < cmin) cmin = pcode0[k];
      if (pcode0[k] > cmax) cmax = pcode0[k];
    end
    check(cmin == 46 && cmax == 136, $sformatf("g 0.75: codes %0d..%0d (46..136)", cmin, cmax));

    // ---- 8. FCW change crosses to clk_div within 12 reference cycles ----
    wreg(A_FCW, 32'h0017_0000);         // 23.0
    t_wr = 0; seen = 0;
    while (t_wr < 40 && !seen) begin
      @(posedge clk_ref);
      t_wr++;
      if (ratio0 == 5'd23) seen = 1;
    end
    check(seen && t_wr <= 12, $sformatf("FCW 23.0 reached ratio after %0d reference cycles", t_wr));
    $display("info: an FCW write reached ratio after %0d rising edges of clk_ref", t_wr);
    // the same over 60 writes at drifting phases of the two clocks: worst case
    begin : cdc_sweep
      int worst = 0, v;
      for (int w = 0; w < 60; w++) begin
        v = w[0] ? 19 : 23;
        repeat (w % 7) @(negedge clk_ref);
        wreg(A_FCW, {11'h0, 5'(v), 16'h0});
        t_wr = 0;
        while (t_wr < 40 && int'(ratio0) != v) begin
          @(posedge clk_ref);
          t_wr++;
        end
        if (t_wr > worst) worst = t_wr;
      end
      check(worst <= 11, $sformatf("FCW writes reached ratio within %0d reference cycles (<= 11)", worst));
      $display("info: 60 FCW writes reached ratio within %0d rising edges of clk_ref", worst);
    end

    // ---- 9. PI filter: preset start, late runs, gear change ----
    do_reset();
    m_ab = 2.0; m_aa = 0.25; m_tb = 0.5; m_ta = 1.0 / 16.0; m_acq = 16;
    wreg(A_ACQ_BETA, 32'h0020_0000);
    wreg(A_ACQ_ALPHA, 32'h0004_0000);
    wreg(A_TRK_BETA, 32'h0008_0000);
    wreg(A_TRK_ALPHA, 32'h0001_0000);
    wreg(A_ACQ_CYCLES, 32'd16);
    wreg(A_BAND, 32'd17);
    wreg(A_PRESET_INT, 32'h0648_0000);  // 100.5
    wreg(A_G, 32'h0000_4CCD);           // 1.2
    @(posedge clk_ref);                 // g_work and the integrator follow one edge later
    #0.1;
    check(fn0 == 8'd100 && bd0 == 6'd17, $sformatf("idle: fn %0d bd %0d show the presets", fn0, bd0));
    check(dco_en0 == 1'b0, "idle: dco_en 0");
    rreg(A_RB_G, r0, r4);
    check(r0 == 32'h4CCD, "RB_G follows G");
    wreg(A_CTRL, 32'h5);                // run + preset; taken on this rising edge
    // next rising edge: start (state ACQUIRE, integrator loaded, dco_en 1)
    @(posedge clk_ref);
    #0.1;
    check(dut0.u_seq.state == ST_ACQUIRE, "preset start: ACQUIRE");
    check(dco_en0 && bias_en0, "run: dco_en and bias_en 1");
    m_load(100.5);
    check(fn0 == 8'd100 && real'(dut0.u_pi.integ) / 1048576.0 == 100.5, "preset start: fn 100, integrator 100.5");
    fn_before = int'(fn0);
    for (int k = 0; k < 10; k++) pi_cycle(1'b1, 1'b1, "late run");
    fn_mid = int'(fn0);
    check(fn_mid <= fn_before - 4, $sformatf("10 late = 1: fn falls %0d -> %0d", fn_before, fn_mid));
    for (int k = 0; k < 10; k++) pi_cycle(1'b0, 1'b1, "early run");
    check(int'(fn0) >= fn_mid + 4, $sformatf("10 late = 0: fn rises %0d -> %0d", fn_mid, fn0));
    rreg(A_STATUS, r0, r4);
    check(r0[3:0] == ST_TRACK && r0[10] == 1'b1, $sformatf("after 16 updates: TRACK, gear 1 (%h)", r0));
    begin : rnd
      static logic [15:0] lfsr = 16'hACE1;
      for (int k = 0; k < 60; k++) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        pi_cycle(lfsr[0], 1'b1, "random decisions");
      end
    end
    rreg(A_RB_INT, r0, r4);
    check(q20(r0) == m_i, "RB_INT reads the integrator");
    rreg(A_RB_CODES, r0, r4);
    check(r0[15:8] == fn0 && r0[5:0] == 6'd17, "RB_CODES reads fn and bd");

    // ---- 10. hold in ACQUIRE freezes the loop and the gear counter ----
    wreg(A_CTRL, 32'h0);
    wreg(A_CTRL, 32'h5);
    @(posedge clk_ref);
    #0.1;
    m_load(100.5);
    for (int k = 0; k < 5; k++) pi_cycle(k[0], 1'b1, "before hold");
    pi_wreg(A_CTRL, 32'h7, 1'b1, "hold write");     // + hold; this edge still updates
    for (int k = 0; k < 12; k++) pi_cycle(1'b1, 1'b0, "hold");
    check(dut0.u_seq.state == ST_ACQUIRE, "hold: still ACQUIRE 18 cycles after the start");
    pi_wreg(A_CTRL, 32'h5, 1'b0, "hold release");   // this edge still holds
    for (int k = 0; k < 14; k++) pi_cycle(k[1], 1'b1, "after hold");

    // ---- 11. rails: integrator clips at 255.0 and 0 ----
    pi_wreg(A_TRK_ALPHA, 32'h0080_0000, 1'b1, "alpha write");  // 8 codes from the next edge
    m_ta = 8.0;
    for (int k = 0; k < 40; k++) pi_cycle(1'b0, 1'b1, "to the top rail");
    check(fn0 == 8'd255 && dut0.u_pi.rail_hi, "top rail: fn 255, rail_hi");
    rreg(A_STATUS, r0, r4);
    check(r0[9] == 1'b1 && r0[8] == 1'b0, "STATUS rail_hi");
    for (int k = 0; k < 40; k++) pi_cycle(1'b1, 1'b1, "to the bottom rail");
    check(fn0 == 8'd0 && dut0.u_pi.rail_lo, "bottom rail: fn 0, rail_lo");
    rreg(A_STATUS, r0, r4);
    check(r0[8] == 1'b1 && r0[9] == 1'b0, "STATUS rail_lo");

    // ---- 12. preset start with ACQ_CYCLES = 0; a start without preset is a cold start ----
    wreg(A_CTRL, 32'h0);
    wreg(A_ACQ_CYCLES, 32'd0);
    wreg(A_CTRL, 32'h5);                // run + preset
    @(posedge clk_ref);
    #0.1;
    check(dut0.u_seq.state == ST_TRACK, "ACQ_CYCLES 0: the preset start goes to TRACK");
    check(fn0 == 8'd100 && real'(dut0.u_pi.integ) / 1048576.0 == 100.5, "preset: 100.5");
    wreg(A_CTRL, 32'h0);
    wreg(A_CTRL, 32'h1);                // run, no preset: the cold start
    @(posedge clk_ref);
    #0.1;
    check(dut0.u_seq.state == ST_BIAS, "run without preset: BIAS");
    check(fn0 == 8'd128 && real'(dut0.u_pi.integ) / 1048576.0 == 128.0 && bd0 == 6'd32,
          $sformatf("cold start: fn %0d bd %0d (128, 32)", fn0, bd0));
    check(dco_en0 && bias_en0 && !fcnt_en0, "BIAS: dco_en, bias_en 1, fcnt_en 0");
    wreg(A_CTRL, 32'h0);
    @(posedge clk_ref);
    #0.1;
    check(dut0.u_seq.state == ST_RESET && !dco_en0, "run 0: RESET, dco_en 0");

    // ---- 13. g crosses to clk_div ----
    wreg(A_G, 32'h0000_4CCD);
    settle(20);
    check(dut0.u_div.g == 16'h4CCD, "G 1.2 reached the clk_div domain");

    // ---- edge rules ----
    check(edge_viol_div == 0, $sformatf("ratio/s/df changed off a falling clk_div edge %0d times", edge_viol_div));
    check(edge_viol_ref == 0, $sformatf("fn/bd/dco_en changed off a rising clk_ref edge %0d times", edge_viol_ref));

    report("logic", 0);
  end

  initial begin
    #2ms;
    $display("FAIL: time-out");
    report("logic", 1);
  end

endmodule
