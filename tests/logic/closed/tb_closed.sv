// RUFEL logic, closed-loop bench (Icarus): rufel_logic with its loops closed around the event
// model of the analog blocks (model/sv/rufel_loop_model.sv). One case a run, chosen by
// +case=NAME; each sub-run starts from reset with its own fixed seed and waits by reference
// cycles only (every wait has a cycle bound: a hang is a failed check). The bench drives only
// the logic's top-level ports and its register port (map in rtl/rufel_pkg.sv's header).
//
// Prints one line per failed check ("FAIL NAME/SUB: what"), a line per figure ("info ..."),
// then "case NAME: pass" or "case NAME: FAIL (first failed check; N failed)" and
// "case_failures = N". A case it does not know prints "case NAME: FAIL (no such case)".
//
// Checks (limits from the specification's rows and the plan's budgets):
//   lock       the lock output rises within the case's bound and stays up over the
//              observation window after it
//   err        the time error at the detector (DTC edge against the nearest reference edge,
//              the model's measure) stays within ERR_MAX_PS over that window
//   freq       the DCO's mean frequency over that window within F_TOL (50 ppm) of FCW*f_ref
//   g          RB_G within G_TOL (0.25 %) of the model's right g (1/kdtc)
//   flags      STATUS: no cal_fail, no band_fail, no lost where a case forbids them
//   band       the band after the search is a right band: its fine-128 frequency no further
//              from the target than the nearest band's plus BAND_TOL (0.35 %, the search's
//              0.3 % count resolution and a margin)
//   phase      (case C1) the loop enters ACQUIRE at the phase the case aims it at, within
//              C1_AIM: the stimulus did what the case says
//   ratio      (every sub-run that ran the loop, R22) no divider ratio below RATIO_MIN (16)
//              or above RATIO_MAX (26), and none unknown, applied at any div_r edge from
//              reset to the sub-run's end; its figure: the ratios seen and their range. The
//              interval that holds the divider (a relock's realignment) is judged apart: at
//              least RATIO_MIN DCO periods edge to edge, its first ratio N1 at most 31
//   silent     (cases relock_edge, drift_rail; R25, R26) from a sub-run's first lock on, no
//              more than SILENT_MAX cycles in a row with no lock, no lost, no rl_late
//              (STATUS[25]) and no failure flag
//   hold       the divider hold (dh) never high for more than DH_MAX reference cycles in a
//              row (the realignment releases it on a reference edge after at least 16 DCO
//              periods), never unknown at a DCO edge, and (cold_judged) never raised by a
//              cold start
`timescale 1ns / 1ps

module tb_closed;
  import rufel_pkg::*;

  // ------------------------------------------------------------------ limits and bounds
  localparam real ERR_MAX_PS = 10.0;      // lock row: peak time error at the detector
  localparam real G_TOL      = 0.0025;    // gain error held within 0.25 % (spur budget)
  localparam real BAND_TOL   = 0.0035;    // band choice: count resolution 0.3 % + margin
  localparam real F_TOL      = 50.0e-6;   // mean DCO frequency over a watch, off FCW*f_ref:
                                          // 2 x 10 ps over 1 us is 20 ppm
  localparam int  COLD_MAX   = 1000;      // reference cycles: cold start to lock, 4 us
  localparam int  RELOCK_MAX = 250;       // reference cycles: relock, 1 us
  localparam int  OBS        = 250;       // reference cycles watched after a lock
  localparam real T_REF_NS   = 4.0;
  localparam int  RATIO_MIN  = 16;        // R22: no ratio below 16 (the DTC's reset window)
  localparam int  RATIO_MAX  = 26;        // a slip up may make 26 (the divider counts to 31)
  localparam int  DH_MAX     = 8;         // reference cycles dh may stay high in a row

  // Cold start as rtl/rufel_pkg.sv's start-up contract gives it: FCW (and G), then CTRL =
  // 0x31 (run, lms_en, irq_en).
  localparam logic [31:0] CTRL_COLD = (32'h1 << C_RUN) | (32'h1 << C_LMS_EN) |
                                      (32'h1 << C_IRQ_EN);

  // ------------------------------------------------------------------ the loop
  logic        rst_n = 1'b0, wr = 1'b0;
  logic [4:0]  addr = A_STATUS;
  logic [31:0] wdata = 32'h0, rdata;
  wire         ref_clk, div_r, late;
  wire  [11:0] jc;
  wire  [5:0]  bd;
  wire  [7:0]  fn;
  wire  [4:0]  ratio;
  wire  [3:0]  s, df;
  wire         fcnt_en, dco_en, bias_en, lock, irq, dh;

  rufel_logic dut (
      .clk_ref(ref_clk), .clk_div(div_r), .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata,
      .bd, .fn, .ratio, .s, .df, .fcnt_en, .dco_en, .bias_en, .lock, .irq, .dh
  );

  rufel_loop_model m (
      .ref_clk, .div_r, .late, .jc, .bd, .fn, .ratio, .s, .df, .fcnt_en, .dco_en, .bias_en,
      .dh
  );

  // A second model with its inputs from the bench: the model's own known-answer checks.
  logic [5:0] t_bd = 6'd32;
  logic [7:0] t_fn = 8'd128;
  logic [4:0] t_ratio = 5'd20;
  logic [3:0] t_s = 4'd5, t_df = 4'd8;
  logic       t_fen = 1'b0, t_den = 1'b0, t_ben = 1'b0, t_dh = 1'b0;
  wire        t_ref, t_div, t_late;
  wire [11:0] t_jc;
  rufel_loop_model mt (
      .ref_clk(t_ref), .div_r(t_div), .late(t_late), .jc(t_jc), .bd(t_bd), .fn(t_fn),
      .ratio(t_ratio), .s(t_s), .df(t_df), .fcnt_en(t_fen), .dco_en(t_den), .bias_en(t_ben),
      .dh(t_dh)
  );

  // ------------------------------------------------------------------ checking
  string  case_name, sub;
  int     failures = 0;
  string  first_fail = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s/%s: %s", case_name, sub, what);
      if (first_fail == "") first_fail = {sub, ": ", what};
    end
  endtask

  // ------------------------------------------------------------------ register port
  bit busy = 1'b0;

  // one write: set up after a falling edge of clk_ref, taken on the next rising edge
  task automatic wreg(input logic [4:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    busy  = 1'b1;
    addr  = a;
    wdata = d;
    wr    = 1'b1;
    @(posedge ref_clk);
    #0.1;
    wr    = 1'b0;
    addr  = A_STATUS;
    busy  = 1'b0;
  endtask

  // rdata is a combinational read; taken between edges
  task automatic rreg(input logic [4:0] a, output logic [31:0] d);
    @(negedge ref_clk);
    busy = 1'b1;
    addr = a;
    #0.1;
    d    = rdata;
    addr = A_STATUS;
    busy = 1'b0;
  endtask

  function automatic real g_of(input logic [31:0] v);
    return real'(v[15:0]) / 16384.0;
  endfunction

  function automatic logic [31:0] fcw_word(input real fcw);
    longint w;
    w = longint'($floor(fcw * 65536.0 + 0.5));
    return 32'(w);
  endfunction

  task automatic read_g(output real g);
    logic [31:0] v;
    rreg(A_RB_G, v);
    g = (^v === 1'bx) ? -1.0 : g_of(v);
  endtask

  // ------------------------------------------------------------------ monitors
  // STATUS on every cycle the port is free (rising edge + 1 ns), lock on the port itself.
  logic [31:0] st = 32'h0;
  bit   ever_lost = 0, ever_calfail = 0, ever_bandfail = 0, ever_lock = 0, st_x = 0;
  bit   ever_calfrac = 0;          // STATUS[13]: the calibration fraction in use
  bit   ever_rllate = 0;           // STATUS[25]: a relock or fallback late (rl_late)
  bit   ever_self = 0;             // STATUS[26]: the logic relocked or fell back by itself
  int   ncyc = 0;                  // reference cycles since the sub-run's reset
  always @(posedge ref_clk) begin
    ncyc++;
    #1;
    if (!busy && rst_n) begin
      st = rdata;
      if (^st[7:0] === 1'bx) st_x = 1;
      else begin
        if (st[5]) ever_lost = 1;
        if (st[6]) ever_bandfail = 1;
        if (st[7]) ever_calfail = 1;
        if (st[13] === 1'b1) ever_calfrac = 1;
        if (st[25] === 1'b1) ever_rllate = 1;
        if (st[26] === 1'b1) ever_self = 1;
      end
    end
    if (lock === 1'b1) ever_lock = 1;
  end

  // Silent state (R25, R26), armed by a case after a lock: the longest run of reference
  // cycles with no lock, no lost, no rl_late and no band_fail or cal_fail (STATUS as last
  // read, lock from the pin).
  bit silent_on = 0;
  int silent_run = 0, silent_max = 0;
  always @(posedge ref_clk) begin
    #1.2;
    if (silent_on && rst_n) begin
      if (lock !== 1'b1 && st[5] !== 1'b1 && st[25] !== 1'b1 && st[6] !== 1'b1 &&
          st[7] !== 1'b1)
        silent_run++;
      else
        silent_run = 0;
      if (silent_run > silent_max) silent_max = silent_run;
    end
  end
  task automatic silent_arm();
    silent_run = 0;
    silent_max = 0;
    silent_on = 1;
  endtask

  // The divider hold: the longest run of reference cycles with dh high, and the holds seen
  int dh_run = 0, dh_runmax = 0;
  always @(posedge ref_clk) begin
    #0.5;
    if (dh === 1'b1) dh_run++;
    else dh_run = 0;
    if (dh_run > dh_runmax) dh_runmax = dh_run;
  end

  // time error of every DTC edge while the watch is on
  bit  err_on = 0;
  real err_max = 0.0;
  int  err_n = 0;
  always @(m.n_dtc) begin
    if (err_on) begin
      err_n++;
      if ($abs(m.err_ps) > err_max) err_max = $abs(m.err_ps);
    end
  end

  // Aimed start of ACQUIRE (review case C1). After acq_aim(e), on the first cycle STATUS
  // shows ACQUIRE (rising edge + 1.5 ns), the time error of the last DTC edge e0 (the model's
  // err_ps, against the nearest reference edge) is kept as acq_err and the reference is stepped
  // d = (e0 - e) mod 4 ns later from its next rising edge on, which moves the error to e; the
  // error of the first DTC edge after that stepped edge is kept as acq_first.
  // acq_probe() keeps the same two errors without stepping the reference (the relock's own
  // phase at ACQUIRE, review R18).
  bit  acq_armed = 0, acq_seen = 0, acq_hit = 0, acq_nostep = 0;
  real acq_target = 0.0, acq_err = 0.0, acq_step = 0.0, acq_first = 0.0;
  task automatic acq_aim(input real e);
    acq_target = e;
    acq_seen = 0;
    acq_hit = 0;
    acq_nostep = 0;
    acq_armed = 1;
  endtask
  task automatic acq_probe();
    acq_seen = 0;
    acq_hit = 0;
    acq_nostep = 1;
    acq_armed = 1;
  endtask
  task automatic acq_off();
    acq_armed = 0;
  endtask
  // (e0 - e) mod 4000, in [0, 4000)
  function automatic real aim_step(input real e0, input real e);
    real d;
    d = e0 - e;
    return d - 4000.0 * $floor(d / 4000.0);
  endfunction
  always @(posedge ref_clk) begin
    #1.5;
    if (acq_armed && !acq_seen && rst_n && !busy && st[3:0] === ST_ACQUIRE) begin
      acq_seen = 1;
      acq_err  = m.err_ps;
      acq_step = acq_nostep ? 0.0 : aim_step(acq_err, acq_target);
      if (!acq_nostep) m.ref_step(acq_step);
      @(posedge ref_clk);
      @(m.n_dtc);
      acq_first = m.err_ps;
      acq_hit = 1;
    end
  end

  // band wrap: bd stepping straight between 0 and 63
  logic [5:0] bd_q = 6'd32;
  bit   wrapped = 0;
  always @(bd) begin
    if ((bd_q == 6'd63 && bd == 6'd0) || (bd_q == 6'd0 && bd == 6'd63)) wrapped = 1;
    bd_q = bd;
  end

  // ------------------------------------------------------------------ sub-run frame
  // Reset the logic with the model's knobs already set; the model starts with the clocks.
  // The sub-run before it is closed first (end_sub).
  bit sub_open = 0;
  task automatic begin_sub(input string name);
    end_sub();
    sub = name;
    rst_n = 1'b0;
    ever_lost = 0; ever_calfail = 0; ever_bandfail = 0; ever_lock = 0; st_x = 0;
    ever_calfrac = 0; ever_rllate = 0; ever_self = 0;
    wrapped = 0; err_on = 0;
    silent_on = 0;
    m.start();
    repeat (4) @(posedge ref_clk);
    m.clear_div_stats();
    dh_run = 0;
    dh_runmax = 0;
    sub_open = 1;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    ncyc = 0;
  endtask

  // Close a sub-run: the divider's checks over all of it, from reset (ratio, hold). A sub-run
  // whose loop never ran (no div_r edge) has no ratio to judge: said, not counted. The
  // interval that holds the divider (the relock's realignment) counts its first ratio N1
  // (the release's, rufel_pkg's relock) besides the edges held: it is judged by its DCO
  // periods edge to edge, at least RATIO_MIN (the DTC's reset window, R22), and N1 by the
  // divider's 5-bit count, at most 31; its N1 values are printed.
  task automatic end_sub();
    int n, lo, hi, nout, nh, hlo, hhi, hout;
    if (!sub_open) return;
    sub_open = 0;
    n = m.rat_x;
    lo = 99;
    hi = -1;
    nout = m.rat_x;
    nh = 0;
    hlo = 99;
    hhi = -1;
    hout = 0;
    for (int r = 0; r < 32; r++) begin
      n += m.rat_hist[r];
      nh += m.hrat_hist[r];
      if (m.rat_hist[r] > 0) begin
        if (r < lo) lo = r;
        if (r > hi) hi = r;
        if (r < RATIO_MIN || r > RATIO_MAX) nout += m.rat_hist[r];
      end
      if (m.hrat_hist[r] > 0) begin
        if (r < hlo) hlo = r;
        if (r > hhi) hhi = r;
      end
    end
    if (n + nh == 0) begin
      $display("info %s/%s: ratio: no div_r edge in the sub-run", case_name, sub);
      return;
    end
    $display("info %s/%s: ratio: %0d div_r edges, ratios %0d to %0d applied, %0d %s%0d)",
             case_name, sub, n, lo, hi, nout,
             $sformatf("outside %0d..%0d or unknown (15: %0d, 26: %0d, unknown: ", RATIO_MIN,
                       RATIO_MAX, m.rat_hist[15], m.rat_hist[26]), m.rat_x);
    check(nout == 0, $sformatf("ratio: %0d of %0d div_r edges applied a ratio outside %0d..%0d %s",
                               nout, n, RATIO_MIN, RATIO_MAX,
                               $sformatf("or unknown (lowest %0d, highest %0d)", lo, hi)));
    if (nh > 0) begin
      $display("info %s/%s: ratio: %0d held intervals, N1 %0d to %0d, %0d to %0d DCO periods %s",
               case_name, sub, nh, hlo, hhi, m.hper_min, m.hper_max, "edge to edge");
      check(m.hper_min >= RATIO_MIN && hhi <= 31,
            $sformatf("ratio: a held interval of %0d DCO periods (least %0d), N1 up to %0d %s",
                      m.hper_min, RATIO_MIN, hhi, "(most 31)"));
    end
    if (m.holds > 0 || dh_runmax > 0)
      $display("info %s/%s: hold: %0d holds, %0d DCO edges held, longest %0d DCO edges, %s",
               case_name, sub, m.holds, m.held_n, m.hold_max,
               $sformatf("dh high %0d reference cycles at most in a row", dh_runmax));
    check(dh_runmax <= DH_MAX, $sformatf("hold: dh high %0d reference cycles in a row (limit %0d)",
                                         dh_runmax, DH_MAX));
    check(m.dh_x == 0, $sformatf("hold: dh unknown at %0d DCO edges", m.dh_x));
  endtask

  // Wait for lock = 1 for at most n reference cycles; returns the cycles taken or -1.
  task automatic wait_lock(input int n, output int took);
    took = -1;
    for (int i = 0; i < n; i++) begin
      @(posedge ref_clk);
      #0.5;
      if (lock === 1'b1) begin
        took = i + 1;
        break;
      end
    end
  endtask

  // Watch n reference cycles: the time error and the lock output over them, and the DCO's
  // mean frequency from its phase accumulator against the channel written last (fcw_now):
  // f_err = f/(FCW*250 MHz) - 1. A loop locked on the wrong fraction (a calibration fraction
  // kept, a channel not taken) keeps a small time error but not the frequency.
  real fcw_now = 0.0;
  // cycles dp in dt_ns nanoseconds against FCW*250 MHz; 1 (100 %) when it can't be judged
  function automatic real f_off(input real dp, input real dt_ns, input real fcw);
    if (fcw <= 0.0 || dt_ns <= 0.0) return 1.0;
    return dp / (dt_ns * 1.0e-9) / (fcw * 250.0e6) - 1.0;
  endfunction
  real f_err = 0.0;
  task automatic watch(input int n, output bit lock_held);
    real p0, p1, t0, t1;
    lock_held = 1;
    err_max = 0.0;
    err_n = 0;
    err_on = 1;
    @(posedge ref_clk);
    p0 = m.phase_now();
    t0 = $realtime;
    for (int i = 0; i < n; i++) begin
      @(posedge ref_clk);
      #0.5;
      if (lock !== 1'b1) lock_held = 0;
    end
    p1 = m.phase_now();
    t1 = $realtime;
    f_err = f_off(p1 - p0, t1 - t0, fcw_now);
    err_on = 0;
  endtask

  // The common cold start: FCW (and g if g0 > 0) written, then CTRL; lock within nmax.
  // Returns the cycles to lock (or -1).
  // The common cold start, as the start-up contract gives it: FCW (and G if g0 > 0), then
  // CTRL. +acq_beta=CODES +acq_alpha=CODES +acq_cycles=N (diagnosis only, `make bench` never
  // sets them): ACQUIRE gear values written before CTRL instead of the reset values.
  task automatic start_cold(input real fcw, input real g0);
    real ab;
    int  n;
    wreg(A_FCW, fcw_word(fcw));
    fcw_now = real'(fcw_word(fcw)) / 65536.0;
    if (g0 > 0.0) wreg(A_G, 32'(int'($floor(g0 * 16384.0 + 0.5))));
    if ($value$plusargs("acq_beta=%f", ab))
      wreg(A_ACQ_BETA, 32'(longint'($floor(ab * 1048576.0))));
    if ($value$plusargs("acq_alpha=%f", ab))
      wreg(A_ACQ_ALPHA, 32'(longint'($floor(ab * 1048576.0))));
    if ($value$plusargs("acq_cycles=%d", n)) wreg(A_ACQ_CYCLES, 32'(n));
    wreg(A_CTRL, CTRL_COLD);
  endtask

  // A cold start and the wait for lock within nmax cycles of the CTRL write: returns the
  // cycles to lock (or -1).
  task automatic cold_start(input real fcw, input real g0, input int nmax, output int took);
    start_cold(fcw, g0);
    wait_lock(nmax, took);
  endtask

  // Judge a lock: within the bound, held with the time error bounded over OBS cycles, the
  // flags clear, g at the model's right g. Returns g.
  task automatic judge_lock(input int took, input int nmax, input string what, output real g);
    bit held;
    g = -1.0;
    check(took > 0, $sformatf("%s: no lock within %0d reference cycles (%.2f us)", what, nmax,
                              nmax * T_REF_NS / 1000.0));
    if (took <= 0) return;
    $display("info %s/%s: %s: lock after %0d reference cycles (%.3f us)", case_name, sub, what,
             took, took * T_REF_NS / 1000.0);
    watch(OBS, held);
    check(held, $sformatf("%s: lock not held over %0d cycles after it rose", what, OBS));
    check(err_n > OBS / 2, $sformatf("%s: %0d DTC edges in %0d cycles", what, err_n, OBS));
    check(err_max <= ERR_MAX_PS,
          $sformatf("%s: time error %.2f ps after lock (limit %.1f)", what, err_max,
                    ERR_MAX_PS));
    check($abs(f_err) <= F_TOL,
          $sformatf("%s: DCO %.1f ppm off the channel after lock (limit %.0f)", what,
                    f_err * 1.0e6, F_TOL * 1.0e6));
    $display("info %s/%s: %s: peak time error after lock %.3f ps over %0d edges, DCO %+.2f ppm",
             case_name, sub, what, err_max, err_n, f_err * 1.0e6);
    read_g(g);
    check($abs(g - m.g_right()) <= G_TOL * m.g_right(),
          $sformatf("%s: g %.5f, right g %.5f (tolerance %.2f %%)", what, g, m.g_right(),
                    100.0 * G_TOL));
    $display("info %s/%s: %s: g %.5f, right g %.5f", case_name, sub, what, g, m.g_right());
  endtask

  task automatic judge_flags(input string what, input bit band_ok);
    check(!st_x, $sformatf("%s: STATUS unknown", what));
    check(!ever_calfail, $sformatf("%s: cal_fail set", what));
    check(!ever_lost, $sformatf("%s: lost set", what));
    if (!band_ok) check(!ever_bandfail, $sformatf("%s: band_fail set", what));
  endtask

  // ------------------------------------------------------------------ right band
  // A band is right when its fine-128 frequency is no further from the target than the
  // nearest band's plus tol (a share of the target). Reads the model's law.
  function automatic bit band_right(input int b, input real ft, input real tol);
    real dmin, d;
    dmin = 1.0e30;
    for (int k = 0; k < 64; k++) begin
      d = $abs(m.fc_of(k) - ft);
      if (d < dmin) dmin = d;
    end
    return $abs(m.fc_of(b) - ft) <= dmin + tol * ft;
  endfunction

  function automatic int band_nearest(input real ft);
    real dmin, d;
    int  bn;
    dmin = 1.0e30;
    bn = -1;
    for (int k = 0; k < 64; k++) begin
      d = $abs(m.fc_of(k) - ft);
      if (d < dmin) begin
        dmin = d;
        bn = k;
      end
    end
    return bn;
  endfunction

  // ------------------------------------------------------------------ cases
  `include "cases.svh"

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    sub = "-";
    run_case(case_name);
    end_sub();
    if (failures == 0)
      $display("case %s: pass", case_name);
    else
      $display("case %s: FAIL (%s; %0d failed)", case_name, first_fail, failures);
    $display("case_failures = %0d", failures);
    $finish;
  end

endmodule
