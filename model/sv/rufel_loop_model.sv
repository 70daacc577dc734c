// RUFEL analog blocks as an event-driven model, for the logic's closed-loop bench (Icarus).
// It stands where rufel_analog stands: reference, DCO, divider, precharge generator and DTC,
// phase detector and frequency counter, on rufel_logic's ports. Times in ps, frequencies in Hz.
//
// The figures below are typed-in typical (tt) figures, each with the run that gave it (the
// datasheet's block and loop tables; all outside CI, schematic with estimated wire loads).
// None is fitted to a run here (the DCO law's four constants are solved at start from its four
// figures); the ngspice model bench (model/ and scripts/model.tcl) fits its own at every
// corner. Where a number is this model's assumption and no run's, it says so.
//
// DCO (dco bench, tt, outside CI: the datasheet's DCO rows at tt): lowest 2.241 GHz (band 0,
//   fine 255), highest 10.623 GHz (band 63, fine 0), largest band step 5.30 % (fine 0, the
//   top band's), fine step 1.318 MHz at 5.08 GHz; and, not used by the fit and so left to the
//   measure case to check the law against, least fine range 2.10 band steps and least overlap
//   of adjacent bands 59 %.
//   The law reads like analog/dco.sp: each ring node carries a fixed load, a binary-weighted
//   band bank (a higher code switches units out) and a binary-weighted fine DAC (a higher
//   code switches units in), so the load is a sum of whole units, in band units:
//     C(b, n)  = C0 + (63 - b) + RF * n                       b = 0..63, n = 0..255
//     T(b, n)  = KT * C(b, n)^P                     (ps)      the period
//     f(b, n)  = fscale * fjump * 1e12 / T(b, n)
//   A period linear in the load would have P = 1; the four figures give P = 1.087 (a fitted
//   exponent, not a device law), C0 = 20.6 band units and RF = 0.0097. The netlist's sizes
//   agree in order: a band unit switches out at most its 9.8 fF, a fine unit's step is about
//   0.09 fF (RF about 0.01), and its comments put about 150 fF on a node at the top band
//   (C0 = 20.6 units, under 200 fF). With P = 1 the figures can't all be met (the fine step
//   would come out 3.8 MHz). A constant load step makes the
//   relative band step grow with frequency: 1.3 % at the bottom band, 2.1 % at 31 -> 32,
//   5.30 % at the top; and the fine step goes as about f^2 (1/f is near linear in n).
//   Solved at start, exactly, for the first four figures: given P, the largest step (62 -> 63,
//   fine 0) fixes C0, the highest frequency KT, the lowest RF; P is found by bisection so that
//   -df/dn at 5.08 GHz is 1.318 MHz.
//     kdco(fc)      Hz a fine LSB at frequency fc, of the law with fscale = fjump = 1
//     fine_lsb(b,n) f(b, n) - f(b, n + 1), with the knobs
//   Phase: a real accumulator, phi(t) = phi_c + f*(t - t_c), re-based whenever f changes;
//   edge n is the time phi reaches n. dco_en = 0 stops it; it starts at phase dco_phase0.
//   fscale moves the whole law (review case R2: -40 %, +40 %); fjump is a step of the
//   oscillator alone (loss-of-lock case); fstep scales the fine step about fine 128
//   (f(b, n) = law at 128 + fstep*(n - 128)): the ff corner's fine step, 0.31 to 0.69 MHz a
//   code against 1.32 at tt (the ngspice model bench), is fstep 0.25 to 0.5.
// Divider (divider bench: latency 0 cycles): the ratio sampled at div_r's rising edge k sets
//   the interval from edge k to edge k+1. div_r stays high 3 DCO cycles (this model's choice;
//   the divider rows ask at least 1.9 high and 4 low). dh (the logic's divider hold, the
//   relock's realignment): a rising DCO edge with dh high is not counted and the count is
//   kept (the next div_r edge, and div_r's fall if still to come, move one DCO edge later);
//   the DCO, the counter fcnt, the PG's taps and the DTC run on, so a DTC event in flight
//   finishes. Kept for the bench: the ratio applied at each div_r edge (rat_hist, rat_x),
//   moved to hrat_hist when its interval held the divider, with that interval's DCO periods
//   (hper_min, hper_max); the edges held (held_n), the holds (holds) and the longest
//   (hold_max, DCO edges).
// PG and DTC (dtc bench, tt: step 1.948 ps at 4 GHz against Tdco/128 = 1.953 ps; latency
//   div_r to dtc_out at code 0, 4 GHz, 3.67 ns, split as the architecture's latency budget
//   writes it, 12*Tdco + 0.14 ns + Tdtc(0): t0 = 3.67 - 3.00 - 0.14 = 0.53 ns). The PG
//   latches s, df on div_r edge k for edge k+1 (code = 16*min(s,10) + df):
//     Tdco     = (t(M + 12) - t(M)) / 12          M: the DCO edge of div_r, 12 its taps
//     Tdtc     = t0 - code * Tdco/128 * kdtc + inl[code]
//     t_dtc    = t(M + 12) + T_PG + Tdtc           T_PG = 140 ps, t0 = 530 ps
//   so the right g is 1/kdtc (the divider edge is early by acc*Tdco, the DTC adds
//   kdtc*g*acc*Tdco). kdtc = 1.948/1.953 = 0.9974 at tt; the bench sets others (a DTC that
//   needs g = 1.1, one beyond the clamps 0.75..1.35). inl[] is 0 unless a table is loaded
//   (load_inl: 176 lines "code ps"). dtc_out is a level: set at t_dtc, cleared at tap 4 of
//   the next divider cycle (DCO edge M' + 4). No DTC edge while bias_en has been high for
//   less than T_BIAS (100 ns: this model's assumption, not a run).
// Detector (bbpd bench, tt: threshold at the pins -0.37 ps, dtc_out before ref_clk): on the
//   rising reference edge t_r it reads dtc_out at t_r + thr + j, j Gaussian, sig_ps rms (1 ps,
//   the detector jitter the architecture's bandwidth budget assumes, not a run), drawn by
//   $dist_normal from the fixed seed `seed`:
//     late = 1 when dtc_out is still low then (the reference edge came first)
//   and the decision is retimed on the falling edge of ref_clk.
// fcnt (fcnt bench: 48 DCO cycles a wrap): a divide-by-2 and a 12-stage Johnson counter on
//   DCO edges while fcnt_en = 1 (state q in 0..23; jc_i' = jc_(i-1), jc_0' = !jc_11).
//   fcnt_mode 0: as the transistors, fcnt_en rising restarts it from the zero state and it
//   counts from the third Johnson clock edge; the /2 flop keeps its phase (fcnt_c0 sets the
//   phase it starts in). fcnt_mode 1: free-running, never reset, from the DCO-cycle count
//   fcnt_c0 (0..47); fcnt_en = 0 holds it.
//   fcnt_kick(d): d DCO cycles added to the counter's state at once (negative: taken off),
//   a disturbed count (review case R25: a relock whose first local count is off).
// Reference: 250 MHz, first rising edge at t_ref0_ps. ref_step(d): a phase step of the
//   reference, d ps late (0 <= d < T_REF): the low half that begins next lasts T_REF/2 + d,
//   so the next rising edge and every one after it come d later (review case C1: relock from
//   any phase). The time error is measured against the stepped edges.
// Measures kept for the bench: err_ps, the time error of the last DTC edge against the
//   nearest reference edge (positive: DTC edge after the reference edge, late = 1), and n_dtc.
`timescale 1ps / 1fs

module rufel_loop_model (
    output logic        ref_clk,
    output logic        div_r,
    output logic        late,
    output logic [11:0] jc,
    input  logic [5:0]  bd,
    input  logic [7:0]  fn,
    input  logic [4:0]  ratio,
    input  logic [3:0]  s,
    input  logic [3:0]  df,
    input  logic        fcnt_en,
    input  logic        dco_en,
    input  logic        bias_en,
    input  logic        dh
);

  // ---------------------------------------------------------------- typed-in figures (tt)
  localparam real T_REF  = 4000.0;       // ps, 250 MHz
  localparam real F_LO   = 2.241e9;      // band 0, fine 255
  localparam real F_HI   = 10.623e9;     // band 63, fine 0
  localparam real STEP_MAX = 0.0530;     // largest band step (62 -> 63, fine 0)
  localparam real KF     = 1.318e6;      // Hz a fine LSB ...
  localparam real F_KF   = 5.08e9;       // ... at this frequency
  localparam real KDTC_TT = 1.948 / 1.953125;  // DTC step at 4 GHz over Tdco/128
  localparam real T_PG   = 140.0;        // ps, PG tap 12 to in_dtc and output
  localparam real T0_DTC = 530.0;        // ps, Tdtc at code 0
  localparam real THR_TT = -0.37;        // ps, detector threshold
  localparam int  DIV_HI = 3;            // DCO cycles div_r stays high
  localparam real T_BIAS = 100.0e3;      // ps, bias settling (assumption)

  // ---------------------------------------------------------------- knobs (the bench sets)
  real    fscale     = 1.0;
  real    fjump      = 1.0;
  real    fstep      = 1.0;        // the fine step's scale about fine 128 (slow-corner cases)
  real    kdtc       = KDTC_TT;
  real    thr_ps     = THR_TT;
  real    sig_ps     = 1.0;
  integer seed       = 1;
  integer fcnt_mode  = 0;
  integer fcnt_c0    = 0;
  real    dco_phase0 = 0.0;        // cycles (0..1) the DCO's phase starts at
  real    t_ref0_ps  = 1000.0;
  real    inl[0:175];

  // ---------------------------------------------------------------- solved constants
  real P, C0, KT, RF;

  // the load in band units, and the period (ps), of codes b, n
  function automatic real c_of(input integer b, input real n);
    return C0 + real'(63 - b) + RF * n;
  endfunction

  function automatic real t_of(input integer b, input real n);
    return KT * (c_of(b, n) ** P);
  endfunction

  function automatic real f_of(input integer b, input integer fine);
    return fscale * fjump * 1.0e12 / t_of(b, 128.0 + fstep * real'(fine - 128));
  endfunction

  // fine-128 frequency of band b, with the knobs
  function automatic real fc_of(input integer b);
    return f_of(b, 128);
  endfunction

  function automatic real fine_lsb(input integer b, input integer fine);
    return f_of(b, fine) - f_of(b, fine + 1);
  endfunction

  // -df/dn at frequency fc (fscale = fjump = 1): f^2 * dT/dn, dT/dn = KT*P*C^(P-1)*RF
  function automatic real kdco(input real fc);
    real c;
    c = (1.0e12 / fc / KT) ** (1.0 / P);
    return fc * fc * 1.0e-12 * KT * P * (c ** (P - 1.0)) * RF;
  endfunction

  // the DTC gain g that cancels the residue
  function automatic real g_right();
    return 1.0 / kdtc;
  endfunction

  // Given P: C0 from the largest step, (1 + 1/C0)^P = 1 + STEP_MAX; KT from the highest
  // frequency, KT*C0^P = 1e12/F_HI; RF from the lowest, KT*(C0 + 63 + 255*RF)^P = 1e12/F_LO.
  task automatic law_for(input real p);
    P  = p;
    C0 = 1.0 / (((1.0 + STEP_MAX) ** (1.0 / P)) - 1.0);
    KT = 1.0e12 / F_HI / (C0 ** P);
    RF = (((1.0e12 / F_LO / KT) ** (1.0 / P)) - C0 - 63.0) / 255.0;
  endtask

  initial begin : fit_law
    real plo, phi;
    // kdco(F_KF) falls as P rises (3.8 MHz at P = 1, below 0 by P = 1.2): bisect on P
    plo = 0.9;
    phi = 1.2;
    for (int i = 0; i < 60; i++) begin
      law_for(0.5 * (plo + phi));
      if (kdco(F_KF) > KF) plo = P;
      else phi = P;
    end
    law_for(0.5 * (plo + phi));
    for (int c = 0; c < 176; c++) inl[c] = 0.0;
  end

  // INL table: 176 lines "code ps", codes 0..175 in order. Returns 0 on a missing file or a
  // line that does not parse, and leaves the table as it was then.
  function automatic int load_inl(input string path);
    int fd, code, n;
    real v;
    real tab[0:175];
    fd = $fopen(path, "r");
    if (fd == 0) return 0;
    for (int c = 0; c < 176; c++) begin
      n = $fscanf(fd, "%d %f\n", code, v);
      if (n != 2 || code != c) begin
        $fclose(fd);
        return 0;
      end
      tab[c] = v;
    end
    $fclose(fd);
    for (int c = 0; c < 176; c++) inl[c] = tab[c];
    return 1;
  endfunction

  // ---------------------------------------------------------------- fcnt state
  integer fc_cnt = 0;           // DCO cycles counted, 0..47: q = fc_cnt/2
  integer fc_hold = 0;          // Johnson clock edges still held at zero after enable
  logic   fc_en_q = 1'b0;

  function automatic logic [11:0] johnson(input integer q);
    logic [11:0] v;
    for (int i = 0; i < 12; i++) v[i] = (q <= 12) ? (i < q) : (i >= q - 12);
    return v;
  endfunction

  // ---------------------------------------------------------------- start
  event   go;
  real    t_ref_first = 0.0;    // time of the first rising reference edge
  integer n_ref = 0;            // rising reference edges so far

  bit started = 1'b0;

  // The bench sets the knobs, then calls start(). The first call starts the reference
  // t_ref0_ps later; every call sets the counter's starting phase (a bench may call it again
  // before each sub-run, with the logic in reset).
  task automatic start();
    if (!started) t_ref_first = $realtime + t_ref0_ps;
    if (fcnt_mode == 1) begin
      fc_cnt = fcnt_c0 % 48;
      jc     = johnson(fc_cnt / 2);
    end else begin
      fc_cnt = fcnt_c0 % 2;               // the /2 flop's phase; Johnson state zero
      jc     = 12'h000;
    end
    fc_hold = 0;
    if (!started) begin
      started = 1'b1;
      ->go;
    end
  endtask

  real ref_pending = 0.0;         // ps: the step the next low half takes
  task automatic ref_step(input real d);
    if (d < 0.0 || d >= T_REF) $error("ref_step: %.1f ps outside 0 to %.0f ps", d, T_REF);
    else ref_pending = d;
  endtask

  initial begin
    ref_clk = 1'b0;
    jc = 12'h000;
    @(go);
    #(t_ref0_ps);
    forever begin : ref_cycle
      real d;
      ref_clk = 1'b1;
      n_ref++;
      #(T_REF / 2.0);
      ref_clk = 1'b0;
      d = ref_pending;
      ref_pending = 0.0;
      t_ref_first = t_ref_first + d;
      #(T_REF / 2.0 + d);
    end
  end

  // ---------------------------------------------------------------- DCO phase accumulator
  real    f_hz = 0.0;           // present frequency
  real    phi_c = 0.0;          // phase (cycles) at t_c
  real    t_c = 0.0;            // ps
  integer n_dco = 0;            // DCO edges so far (the last whole phase reached)
  logic   running = 1'b0;
  event   retuned;

  function automatic real phase_now();
    return phi_c + f_hz * 1.0e-12 * ($realtime - t_c);
  endfunction

  function automatic bit codes_known();
    return (^{bd, fn, dco_en} !== 1'bx);
  endfunction

  // Re-base the phase and take the present codes; wakes the edge process.
  task automatic retune();
    real fnew;
    phi_c = phase_now();
    t_c   = $realtime;
    fnew  = (running && codes_known()) ? f_of(bd, fn) : 0.0;
    f_hz  = fnew;
    disable dco_edges.dco_wait;
    ->retuned;
  endtask

  always @(bd or fn) if (running) retune();

  // fscale and fjump changes from the bench go through retune() as well (the bench calls it).

  always @(dco_en) begin
    if (dco_en === 1'b1 && !running) begin
      running = 1'b1;
      phi_c   = n_dco + dco_phase0;
      t_c     = $realtime;
      f_hz    = codes_known() ? f_of(bd, fn) : 0.0;
      disable dco_edges.dco_wait;
      ->retuned;
    end else if (dco_en !== 1'b1 && running) begin
      running = 1'b0;
      phi_c   = phase_now();
      t_c     = $realtime;
      f_hz    = 0.0;
      disable dco_edges.dco_wait;
      ->retuned;
    end
  end

  // Edge process: waits for the next whole phase; a retune cuts the wait and it recomputes.
  initial begin : dco_edges
    real dt;
    bit  fired;
    forever begin
      if (!running || f_hz <= 0.0) begin
        @(retuned);
      end else begin
        dt = (n_dco + 1 - phase_now()) / (f_hz * 1.0e-12);
        if (dt < 0.0) dt = 0.0;
        fired = 1'b0;
        begin : dco_wait
          #(dt);
          fired = 1'b1;
        end
        if (fired) begin
          n_dco++;
          dco_edge();
        end
      end
    end
  end

  // ---------------------------------------------------------------- divider, PG, DTC
  integer next_div = 1;         // DCO edge of the next div_r rising edge
  integer div_lo_at = -1;       // DCO edge at which div_r falls
  integer m_div = -1;           // DCO edge of the last div_r rising edge
  real    t_mdiv = 0.0;         // its time
  integer tap12_at = -1;        // DCO edge at which the pending DTC window ends
  integer clr_at = -1;          // DCO edge that clears dtc_out
  integer code_next = 88;       // latched on this edge, used on the next
  integer code_use = 88;
  logic   dtc_out = 1'b0;
  integer n_dtc = 0;
  real    err_ps = 0.0;
  real    t_dtc_last = 0.0;
  real    t_bias_on = -1.0;

  initial div_r = 1'b0;

  // divider statistics since the last clear_div_stats(): the ratio applied at each div_r edge
  // (rat_hist by value, rat_x unknown; an interval that held the divider moves its ratio to
  // hrat_hist, with its DCO periods edge to edge in hper_min, hper_max), the DCO edges held
  // (held_n), the holds (holds), the longest hold (hold_max, DCO edges) and the edges that
  // saw dh unknown (dh_x)
  integer rat_hist[0:31], hrat_hist[0:31];
  integer rat_x = 0, held_n = 0, holds = 0, hold_len = 0, hold_max = 0, dh_x = 0;
  integer hper_min = 1000000, hper_max = 0;
  integer rat_last = -1, held_at_div = 0;   // the last applied ratio, held_n at its edge
  bit     held_q = 1'b0;
  task automatic clear_div_stats();
    for (int r = 0; r < 32; r++) begin
      rat_hist[r] = 0;
      hrat_hist[r] = 0;
    end
    hper_min = 1000000;
    hper_max = 0;
    rat_last = -1;
    rat_x    = 0;
    held_n   = 0;
    held_at_div = 0;
    holds    = 0;
    hold_len = 0;
    hold_max = 0;
    dh_x     = 0;
  endtask
  initial clear_div_stats();

  always @(bias_en) t_bias_on = (bias_en === 1'b1) ? $realtime : -1.0;

  function automatic bit bias_ok();
    return (t_bias_on >= 0.0) && ($realtime - t_bias_on >= T_BIAS);
  endfunction

  function automatic integer clip_code(input logic [3:0] sv, input logic [3:0] dv);
    if (^{sv, dv} === 1'bx) return 88;
    return 16 * ((sv > 4'd10) ? 10 : int'(sv)) + int'(dv);
  endfunction

  task automatic dco_edge();
    integer n;
    real t, tdco, tdtc;
    n = n_dco;
    t = $realtime;
    fcnt_edge();
    if (n == clr_at) dtc_out = 1'b0;
    // the divider hold: this edge is not counted, the divider's count kept
    if (dh !== 1'b0 && dh !== 1'b1) dh_x++;
    if (dh === 1'b1) begin
      next_div++;
      if (div_lo_at >= n) div_lo_at++;
      held_n++;
      if (!held_q) begin
        holds++;
        hold_len = 0;
      end
      hold_len++;
      if (hold_len > hold_max) hold_max = hold_len;
      held_q = 1'b1;
    end else
      held_q = 1'b0;
    if (n == div_lo_at) div_r = 1'b0;
    if (n == tap12_at) begin
      tdco = (t - t_mdiv) / 12.0;
      tdtc = T0_DTC - code_use * tdco / 128.0 * kdtc + inl[code_use];
      if (bias_ok()) fire_dtc(T_PG + tdtc);
    end
    if (n >= next_div) begin
      // div_r edge k: the ratio sampled now sets the interval to edge k+1; the PG takes the
      // code for edge k+1 and uses the one it took on edge k-1.
      next_div  = n + ((^ratio === 1'bx) ? 20 : ((ratio < 5'd8) ? 8 : int'(ratio)));
      if (held_n != held_at_div && rat_last >= 0 && m_div >= 0) begin
        rat_hist[rat_last]--;
        hrat_hist[rat_last]++;
        if (n - m_div < hper_min) hper_min = n - m_div;
        if (n - m_div > hper_max) hper_max = n - m_div;
      end
      held_at_div = held_n;
      if (^ratio === 1'bx) begin
        rat_x++;
        rat_last = -1;
      end else begin
        rat_hist[ratio]++;
        rat_last = int'(ratio);
      end
      code_use  = code_next;
      code_next = clip_code(s, df);
      m_div     = n;
      t_mdiv    = t;
      tap12_at  = n + 12;
      clr_at    = n + 4;
      div_lo_at = n + DIV_HI;
      div_r     = 1'b1;
    end
  endtask

  task automatic fire_dtc(input real d);
    fork
      begin
        #(d);
        dtc_out = 1'b1;
      end
    join_none
  endtask

  // dtc_out's recent transitions, for the detector's look back
  localparam int NH = 8;
  real    h_t[NH];
  logic   h_v[NH];
  integer h_n = 0;
  always @(dtc_out) begin
    h_t[h_n % NH] = $realtime;
    h_v[h_n % NH] = dtc_out;
    h_n++;
    if (dtc_out === 1'b1) begin
      n_dtc++;
      t_dtc_last = $realtime;
      err_ps = time_err($realtime, t_ref_first, T_REF);
    end
  end

  // Time error of an edge at t against the nearest reference edge t_ref0 + n*T.
  function automatic real time_err(input real t, input real t0, input real tp);
    real n;
    n = $floor((t - t0) / tp + 0.5);
    return t - (t0 + n * tp);
  endfunction

  // dtc_out's level at time tau (no later than now, within the kept history): the value of
  // the latest transition at or before tau, scanned oldest to newest
  function automatic logic level_at(input real tau);
    logic v;
    int   k0;
    k0 = (h_n > NH) ? h_n - NH : 0;
    v  = (h_n > NH) ? ~h_v[k0 % NH] : 1'b0;
    for (int k = k0; k < h_n; k++)
      if (h_t[k % NH] <= tau) v = h_v[k % NH];
    return v;
  endfunction

  // ---------------------------------------------------------------- detector
  logic   q_dec = 1'b0;
  integer n_dec = 0;
  real    j_ps = 0.0;
  initial late = 1'b0;

  always @(posedge ref_clk) begin : detector
    real tr;
    tr   = $realtime;
    j_ps = $dist_normal(seed, 0, 1000000) * 1.0e-6 * sig_ps;
    #(20.0);                               // past the window the jitter can reach
    q_dec = ~level_at(tr + thr_ps + j_ps);
    n_dec++;
  end

  always @(negedge ref_clk) late = q_dec;

  // ---------------------------------------------------------------- fcnt
  always @(fcnt_en) begin
    if (fcnt_en === 1'b1 && !fc_en_q && fcnt_mode == 0) begin
      fc_hold = 2;
      fc_cnt  = fc_cnt % 2;
      jc      = 12'h000;
    end
    fc_en_q = (fcnt_en === 1'b1);
  end

  task automatic fcnt_kick(input integer d);
    fc_cnt = ((fc_cnt + d) % 48 + 48) % 48;
    jc     = johnson(fc_cnt / 2);
  endtask

  task automatic fcnt_edge();
    if (fcnt_en !== 1'b1) return;
    fc_cnt = (fc_cnt + 1) % 48;
    if (fc_cnt % 2 == 0) begin             // a Johnson clock edge
      if (fc_hold > 0) begin
        fc_hold--;
        fc_cnt = 0;                        // held at the zero state
      end
      jc = johnson(fc_cnt / 2);
    end
  endtask

endmodule
