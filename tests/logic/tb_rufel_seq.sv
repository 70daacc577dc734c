// Unit bench of the sequencer inside rufel_logic: the cold start, the relock, the failures
// and the loss of lock, through the register port and the pins, around a small model of
// the analog side. The model (not the project's behavioural loop, which is a separate bench)
// is per reference cycle:
//   f    = fb(bd) * (1 - 0.0004*(fn - 128))        DCO, GHz: bands 3.2 + 0.1*b GHz, fine
//                                                  range +-5 % (about +-2.5 bands)
//   th  <- th + FCW_eff/f - 4 ns                   the divided edge's time error (the DTC
//                                                  cancels the MASH residue: not modelled),
//                                                  wrapped into one reference period
//   late = (th + n > 0),  n of 0.5 ps sd           reference before the edge: DCO slow
// and fcnt counts DCO cycles / 2 into its Johnson code every 0.1 ns while fcnt_en is high
// (junk while low). FCW_eff is the FCW the logic sends to clk_div (the calibration fraction
// while it is in use). The PI gains are set by register for this model (ACQUIRE 32 and 1
// code, so that the proportional step outruns the half-band error the search may leave;
// TRACK 4 and 1/16), each start from a 0.1 ns phase error; the rest are the reset values.
// Cases:
//   A. cold start at FCW 20.3125 (CTRL 0x31): the states in order with their lengths (BIAS
//      64, ACQUIRE 128, CALIBRATE 256), fcnt_en only in BAND_SEARCH, the band nearest the
//      target, lock (pin, STATUS, state LOCKED) within 1000 cycles of the CTRL write, irq on
//      the lock flag and cleared by writing IRQ;
//   B. relock by a 5 % FCW step (21.328125): RELOCK, ACQUIRE, lock within 250 cycles, the
//      band nearest the new target, g kept through RELOCK and ACQUIRE;
//   B2. a second FCW write during that relock (20.3125, then 19.25 20 cycles later): held
//      pending, a second relock when TRACK is reached, lock on the band nearest 19.25;
//   C. loss: hold set and the DCO moved 5 %: LOST (lost, not lock) within 130 cycles, irq;
//   D. cold start at FCW 20 + 1/512 (case C3): the calibration fraction 20.125 reaches the
//      clk_div side during CALIBRATE, the channel after it, lock within 1000 cycles;
//   E. cold starts at FCW 20.0 and 20 + 2^-10 (R5): calibration fraction, then the LMS held
//      (STATUS[11]), g unchanged over 500 cycles of lock; relock to 21.0 / 21 + 2^-10: lock
//      within 250 cycles, g unchanged, no cal_fail;
//   F. band_fail: a DCO 40 % slow and FCW 24.99: FAILED, band_fail, bd 63, no lock, no hang;
//      an FCW write that fits then restarts from BIAS and locks;
//   G. cal_fail: decisions forced to follow the LMS's paired acc, so g runs to 0.75: FAILED,
//      cal_fail, lock 0, irq;
//   G2. the LMS's slew stage forced on: CALIBRATE ends in FAILED with cal_fail (no lock);
//      a preset start with lms_en stays in TRACK without lock while it slews, and locks
//      once it is released;
//   R6. FINE_CFG 40: the search also counts the band at fine 0 and 255; kf against the
//      model, r = 40/kf and the TRACK gains TRK_BETA*r and TRK_ALPHA*r (the gear shift ends on
//      the scaled ones), lock within 1000;
//   H. force_band: a cold start with no search (fcnt_en never 1), bd = BAND, lock.
//   S. a gear shift made long (stages of 15 updates, TRK_ALPHA 1/1024): after a relock,
//      lock only once the shift has ended; in every case lock never rises while the shift
//      runs, and each ACQUIRE entry of a cold start or relock restarts it at stage 0;
//   T. the register map's reset gains (ACQUIRE 64 and 8 codes, TRACK 1/16 and 1/512):
//      cold start within 1000 cycles, relock by 5 % within 250, no other gain written.
//   U. relock and rails: an FCW write in ACQUIRE before the first lock restarts the cold
//      start (BIAS) and locks on the new band; a relock past RL_BUDGET (8: 32 cycles) sets
//      STATUS[25] and IRQ[4] and still locks; the DCO 7 % fast in lock rails the integrator:
//      LOST, a relock by itself (STATUS[26], IRQ[5]), lock on the band nearest (through the
//      fallback to the full search when the drift is beyond the relock's reach); a preset
//      start given PRESET_LAW relocks on an FCW write within 250 cycles.
// With RST_CASE = 1 (rtl/Makefile target seqrst) the cold start comes from reset itself:
// CTRL_RST 0x31, FCW 20.3125 and the gains as reset values.
// Prints "failures = N" and "seq: N passed, N failed" ("seqrst: ..." with RST_CASE = 1).
`timescale 1ns / 1ps

module tb_rufel_seq
  import rufel_pkg::*;
#(
    // 1: the cold start from reset itself (CTRL_RST = 0x31 and this bench's gains as reset
    // values, as the co-simulation wrapper's preset form builds it with CTRL 0x31): case A
    // only, with the edges counted from the release of rst_n
    parameter int RST_CASE = 0
);

  logic clk_ref = 1'b0, clk_div = 1'b0;
  always #2.0 clk_ref = ~clk_ref;
  // div_r stops while the divider is held (dh: the relock's realignment, review R18); dh
  // rises after a falling edge, so div_r stays low through the hold
  logic dh;
  always #2.0312 clk_div = (dh === 1'b1) ? clk_div : ~clk_div;
  logic        rst_n = 1'b0, late = 1'b0, wr = 1'b0;
  logic [11:0] jc = 12'h0;
  logic [4:0]  addr = 5'h0;
  logic [31:0] wdata = 32'h0, rdata;
  logic [5:0]  bd;
  logic [7:0]  fn;
  logic [4:0]  ratio;
  logic [3:0]  s, df;
  logic        fcnt_en, dco_en, bias_en, lock, irq;

  rufel_logic #(
      .CTRL_RST     (RST_CASE ? 6'h31 : RST_CTRL),
      .FCW_RST      (RST_CASE ? 21'h14_5000 : RST_FCW),
      .ACQ_BETA_RST (RST_CASE ? 28'h200_0000 : RST_ACQ_BETA),
      .ACQ_ALPHA_RST(RST_CASE ? 28'h010_0000 : RST_ACQ_ALPHA),
      .TRK_BETA_RST (RST_CASE ? 28'h040_0000 : RST_TRK_BETA),
      .TRK_ALPHA_RST(RST_CASE ? 28'h001_0000 : RST_TRK_ALPHA)
  ) dut (
      .clk_ref, .clk_div, .rst_n, .late, .jc, .addr, .wdata, .wr, .rdata, .bd, .fn, .ratio,
      .s, .df, .fcnt_en, .dco_en, .bias_en, .lock, .irq, .dh
  );

  `include "tb_check.svh"

  // ------------------------------------------------------------------ analog model
  real fscale = 1.0;
  real th = 0.0;         // ns
  int  seed = 5;
  bit  force_lms = 1'b0; // case G: decisions follow the LMS's paired acc
  real cyc = 0.0;

  function automatic real f_of(input int b, input int fine);  // GHz
    return fscale * (3.2 + 0.1 * real'(b)) * (1.0 - 0.0004 * (real'(fine) - 128.0));
  endfunction
  function automatic logic [11:0] johnson(input int k);
    logic [11:0] c;
    for (int i = 0; i < 12; i++) c[i] = (k <= 12) ? (i < k) : (i >= k - 12);
    return c;
  endfunction

  always @(posedge fcnt_en) begin
    #0.5;
    cyc = 0.0;
  end
  initial forever begin
    #0.1;
    cyc = cyc + f_of(int'(bd), int'(fn)) * 0.1;
    jc = fcnt_en ? johnson(int'($floor(cyc / 2.0)) % 24) : 12'hA5A;
  end

  // the loop: after each rising edge, the edge's time error and the decision (set at the
  // falling edge, as the detector's retiming does)
  always @(posedge clk_ref) begin
    real fw, nz;
    #2.0;
    fw = real'(dut.fcw_eff) / 65536.0;
    th = th + fw / f_of(int'(bd), int'(fn)) - 4.0;
    if (th > 2.0) th = th - 4.0;    // the detector sees the phase within one period
    if (th < -2.0) th = th + 4.0;
    nz = real'($dist_normal(seed, 0, 1000)) / 1000.0 * 0.0005;
    if (force_lms) late = (dut.u_lms.a > 16'h8000);
    else late = (th + nz > 0.0);
  end

  // ------------------------------------------------------------------ register port
  task automatic wreg(input logic [4:0] a, input logic [31:0] d);
    @(negedge clk_ref);
    addr = a;
    wdata = d;
    wr = 1'b1;
    @(posedge clk_ref);
    #0.1;
    wr = 1'b0;
  endtask
  task automatic rreg(input logic [4:0] a, output logic [31:0] d);
    addr = a;
    #0.1;
    d = rdata;
  endtask

  // ------------------------------------------------------------------ state trace
  int t_cyc = 0;          // rising edges since the last mark
  int st_first[16];       // first edge of each state since the mark
  int st_len[16];
  bit fcnt_outside = 1'b0;
  // gear shift (rufel_gear): it restarts at stage 0 on every ACQUIRE entry of a cold start or
  // relock, and lock never rises while it runs
  bit lock_in_shift = 1'b0, shift_no_start = 1'b0;
  int n_acq_entries = 0;
  logic [3:0] st_prev = ST_RESET;
  always @(posedge clk_ref) begin
    #0.2;
    t_cyc++;
    if (st_first[dut.state] < 0) st_first[dut.state] = t_cyc;
    st_len[dut.state]++;
    if (fcnt_en && dut.state != ST_BAND_SEARCH && dut.state != ST_RELOCK) fcnt_outside = 1'b1;
    if (lock && dut.shift_busy) lock_in_shift = 1'b1;
    if (dut.state == ST_ACQUIRE && st_prev != ST_ACQUIRE && st_prev != ST_RESET) begin
      n_acq_entries++;
      if (!(dut.shift_busy && dut.gear_k == 4'd0)) shift_no_start = 1'b1;
    end
    st_prev = dut.state;
  end
  task automatic mark();
    t_cyc = -1;             // the trace counts the edge of the last write as edge 0
    for (int i = 0; i < 16; i++) begin st_first[i] = -1; st_len[i] = 0; end
    fcnt_outside = 1'b0;
  endtask

  // wait for a state (or a limit); returns the edges since the mark
  int got, c_cal;
  task automatic wait_state(input logic [3:0] st, input int limit);
    while (dut.state != st && t_cyc < limit) begin
      @(posedge clk_ref);
      #0.3;
    end
    got = t_cyc;
  endtask

  function automatic int nearest_band(input real fw);
    real ft, best;
    int b;
    ft = 0.25 * fw;
    best = 1e9;
    b = -1;
    for (int i = 0; i < 64; i++)
      if ((f_of(i, 128) - ft) ** 2 < best) begin best = (f_of(i, 128) - ft) ** 2; b = i; end
    return b;
  endfunction

  task automatic setup_gains();
    wreg(A_ACQ_BETA, 32'h0200_0000);   // 32 codes: holds a half-band error per cycle
    wreg(A_ACQ_ALPHA, 32'h0010_0000);  // 1 code
    wreg(A_TRK_BETA, 32'h0040_0000);   // 4 codes
    wreg(A_TRK_ALPHA, 32'h0001_0000);  // 1/16 code
  endtask

  task automatic cold_start(input logic [31:0] fw, input logic [31:0] ctrl);
    wreg(A_CTRL, 32'h0);
    wreg(A_IRQ, 32'hF);
    wreg(A_FCW, fw);
    th = 0.1;
    wreg(A_CTRL, ctrl);
    mark();                 // edge 0 = the CTRL write
  endtask

  // ------------------------------------------------------------------ the run
  logic [31:0] r;
  logic [GW-1:0] g_a, g_b;
  int  nb;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int i = 0; i < 16; i++) begin st_first[i] = -1; st_len[i] = 0; end
    repeat (3) @(negedge clk_ref);
    if (RST_CASE) begin
      th = 0.1;
      mark();
      t_cyc = 0;            // the first rising edge after the release counts as edge 1
      rst_n = 1'b1;
      wait_state(ST_LOCKED, 1500);
      // the reset synchroniser releases after edge 2
      check(got <= 1000 + 2 && lock, $sformatf("reset cold start: LOCKED %0d edges after the release",
                                               got));
      // BIAS in reset and through the release; its 64 counted edges are 3 .. 66
      check(st_len[ST_BIAS] == 65 && st_first[ST_BAND_SEARCH] == 66,
            $sformatf("reset cold start: BIAS after edges 1..%0d, BAND_SEARCH from %0d (65, 66)",
                      st_len[ST_BIAS], st_first[ST_BAND_SEARCH]));
      nb = nearest_band(20.3125);
      check(int'(bd) == nb, $sformatf("reset cold start: band %0d (nearest %0d)", bd, nb));
      $display("info: cold start from reset: LOCKED %0d edges after the release", got);
      report("seqrst", 0);
    end
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    setup_gains();

    // ---- A. cold start ----
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000, $sformatf("A: cold start to LOCKED in %0d cycles (<= 1000)", got));
    check(lock, "A: lock pin");
    repeat (2) @(posedge clk_ref);     // the IRQ flag, then irq, one edge each
    #0.3;
    check(irq, "A: irq two edges after the lock flag");
    $display("info: A cold start FCW 20.3125: BIAS from %0d for %0d, BAND_SEARCH %0d for %0d, ACQUIRE %0d for %0d, CALIBRATE %0d for %0d, TRACK %0d for %0d, LOCKED at %0d",
             st_first[ST_BIAS], st_len[ST_BIAS], st_first[ST_BAND_SEARCH], st_len[ST_BAND_SEARCH],
             st_first[ST_ACQUIRE], st_len[ST_ACQUIRE], st_first[ST_CALIBRATE],
             st_len[ST_CALIBRATE], st_first[ST_TRACK], st_len[ST_TRACK], got);
    check(st_first[ST_BIAS] == 1 && st_len[ST_BIAS] == 64, "A: BIAS from edge 1 for 64 cycles");
    check(st_first[ST_BAND_SEARCH] == 65, "A: BAND_SEARCH from edge 65");
    check(st_len[ST_ACQUIRE] == 128 && st_len[ST_CALIBRATE] == 256,
          $sformatf("A: ACQUIRE %0d, CALIBRATE %0d cycles (128, 256)", st_len[ST_ACQUIRE],
                    st_len[ST_CALIBRATE]));
    check(st_first[ST_ACQUIRE] < st_first[ST_CALIBRATE] && st_first[ST_CALIBRATE] < got,
          "A: ACQUIRE, CALIBRATE, then LOCKED");
    check(!fcnt_outside, "A: fcnt_en only in BAND_SEARCH");
    check(dut.beta_trk == dut.trk_beta, "A: FINE_CFG 0: the TRACK proportional gain unscaled");
    check(dut.alpha_trk == dut.trk_alpha, "A: FINE_CFG 0: the TRACK integral gain unscaled");
    nb = nearest_band(20.3125);
    check(int'(bd) == nb, $sformatf("A: band %0d (nearest %0d)", bd, nb));
    rreg(A_STATUS, r);
    check(r[3:0] == ST_LOCKED && r[4] && !r[5] && !r[6] && !r[7] && r[12] && !r[13],
          $sformatf("A: STATUS %h", r));
    rreg(A_IRQ, r);
    check(r[3:0] == 4'b0001, $sformatf("A: IRQ %b (lock rose)", r[3:0]));
    wreg(A_IRQ, 32'h1);
    repeat (2) @(posedge clk_ref);
    #0.1;
    check(!irq, "A: irq cleared by writing IRQ");
    rreg(A_RB_SEARCH, r);
    check(r[5:0] == 6'(nb) && r[25:16] > 10'd0, $sformatf("A: RB_SEARCH %h", r));
    repeat (300) @(posedge clk_ref);
    check(lock, "A: still locked 300 cycles on");

    // ---- B. relock by 5 % ----
    wreg(A_FCW, 32'h0015_5400);        // 21.328125
    mark();
    @(posedge clk_ref);
    #0.3;
    check(dut.state == ST_RELOCK && !lock && fcnt_en, "B: RELOCK, lock 0, fcnt_en on the next edge");
    g_a = dut.g_work;
    wait_state(ST_ACQUIRE, 300);
    wait_state(ST_TRACK, 400);
    g_b = dut.g_work;
    wait_state(ST_LOCKED, 600);
    check(got <= 250, $sformatf("B: relock to LOCKED in %0d cycles (<= 250)", got));
    nb = nearest_band(21.328125);
    check(int'(bd) == nb, $sformatf("B: band %0d (nearest %0d)", bd, nb));
    check(g_b == g_a, $sformatf("B: g kept through RELOCK and ACQUIRE (%h, %h)", g_a, g_b));
    check(!fcnt_outside, "B: fcnt_en only in RELOCK");
    check(n_acq_entries == 2 && !shift_no_start,
          $sformatf("A, B: the gear shift started at stage 0 on each ACQUIRE entry (%0d entries)",
                    n_acq_entries));
    $display("info: B relock 20.3125 -> 21.328125: ALIGN %0d cycles", st_len[ST_ALIGN]);
    $display("info: B relock 20.3125 -> 21.328125: RELOCK %0d cycles, ACQUIRE %0d, LOCKED at %0d",
             st_len[ST_RELOCK], st_len[ST_ACQUIRE], got);

    // ---- B2. a second FCW write during the relock: held, then a relock to it ----
    wreg(A_FCW, 32'h0014_5000);        // back to 20.3125
    repeat (20) @(posedge clk_ref);
    check(dut.state == ST_RELOCK, "B2: RELOCK after the first write");
    wreg(A_FCW, 32'h0013_4000);        // 19.25, written during RELOCK
    mark();
    wait_state(ST_LOCKED, 800);
    nb = nearest_band(19.25);
    check(got <= 500 && int'(bd) == nb && dut.u_div.fcw == 21'h13_4000,
          $sformatf("B2: locked %0d cycles after the second write, band %0d (nearest %0d)",
                    got, bd, nb));
    check(st_len[ST_RELOCK] > 48, $sformatf("B2: two relocks (RELOCK for %0d cycles)",
                                           st_len[ST_RELOCK]));

    // ---- C. loss with the loop held ----
    repeat (100) @(posedge clk_ref);
    wreg(A_IRQ, 32'hF);
    wreg(A_CTRL, 32'h33);              // + hold
    fscale = 1.05;
    mark();
    wait_state(ST_LOST, 400);
    check(got <= 130, $sformatf("C: LOST %0d cycles after a 5 %% jump, loop held (<= 130)", got));
    check(!lock, "C: lock pin 0");
    repeat (2) @(posedge clk_ref);
    #0.3;
    check(irq, "C: irq");
    rreg(A_STATUS, r);
    check(r[5] && !r[4], $sformatf("C: STATUS lost %b lock %b", r[5], r[4]));
    rreg(A_IRQ, r);
    check(r[1], "C: IRQ loss flag");
    fscale = 1.0;

    // ---- D. near an integer (C3) ----
    cold_start(32'h0014_0080, 32'h31);  // 20 + 1/512
    wait_state(ST_CALIBRATE, 1000);
    repeat (40) @(posedge clk_ref);
    // the calibration fraction on the side the band's fine range holds (R24): 20.125 where
    // the band's fine-128 count is at or above the target, else 19.875
    begin
      logic up;
      up = ({dut.u_band.c_found, 16'h0} >= {1'b0, 21'h14_0080, 4'h0});
      check(dut.cal_tmp && dut.u_div.fcw == (up ? 21'h14_2000 : 21'h13_E000),
            $sformatf("D: CALIBRATE on %s at the clk_div side (%h)",
                      up ? "20.125" : "19.875", dut.u_div.fcw));
    end
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000, $sformatf("D: 20 + 1/512 to LOCKED in %0d cycles (<= 1000)", got));
    check(!dut.cal_tmp && dut.u_div.fcw == 21'h14_0080,
          $sformatf("D: the channel at the clk_div side after CALIBRATE (%h)", dut.u_div.fcw));
    $display("info: D cold start 20 + 1/512: LOCKED at %0d (ACQUIRE %0d cycles in all)", got,
             st_len[ST_ACQUIRE]);

    // ---- E. FCW 20.0 and 20 + 2^-10: LMS held (R5), then a relock ----
    begin : r5
      static logic [31:0] f0[2] = '{32'h0014_0000, 32'h0014_0040};
      static logic [31:0] f1[2] = '{32'h0015_0000, 32'h0015_0040};
      for (int c = 0; c < 2; c++) begin
        cold_start(f0[c], 32'h31);
        wait_state(ST_LOCKED, 1500);
        check(got <= 1000, $sformatf("E: FCW %h to LOCKED in %0d cycles", f0[c], got));
        rreg(A_STATUS, r);
        check(r[11] && !r[7], $sformatf("E: FCW %h: LMS held, no cal_fail (STATUS %h)", f0[c], r));
        g_a = dut.g_work;
        repeat (500) @(posedge clk_ref);
        check(dut.g_work == g_a && lock, $sformatf("E: FCW %h: g unchanged over 500 cycles in lock",
                                                   f0[c]));
        wreg(A_FCW, f1[c]);
        mark();
        wait_state(ST_LOCKED, 600);
        check(got <= 250 && dut.g_work == g_a && !dut.cal_fail,
              $sformatf("E: relock to %h in %0d cycles, g unchanged %b", f1[c], got,
                        dut.g_work == g_a));
      end
    end

    // ---- F. band_fail ----
    fscale = 0.6;
    cold_start(32'h0018_FD71, 32'h31);  // 24.99
    wait_state(ST_FAILED, 3000);
    check(dut.state == ST_FAILED && dut.band_fail && int'(bd) == 63 && !lock,
          $sformatf("F: FAILED %b band_fail %b bd %0d lock %b after %0d cycles",
                    dut.state == ST_FAILED, dut.band_fail, bd, lock, got));
    repeat (2) @(posedge clk_ref);
    #0.3;
    rreg(A_IRQ, r);
    check(r[2] && irq, "F: IRQ band_fail flag and irq");
    repeat (300) @(posedge clk_ref);
    check(dut.state == ST_FAILED && !lock && int'(bd) == 63, "F: stays FAILED, band held, no lock");
    wreg(A_FCW, 32'h0010_0000);        // 16.0: 4 GHz, inside the slow DCO's range
    mark();
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000 && lock && !dut.band_fail,
          $sformatf("F: an FCW write that fits: LOCKED after %0d cycles", got));
    fscale = 1.0;

    // ---- G. cal_fail ----
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_CALIBRATE, 1000);
    force_lms = 1'b1;
    wait_state(ST_FAILED, 1000);
    check(dut.state == ST_FAILED && dut.cal_fail && !lock && dut.g_work == G_MIN_Q,
          $sformatf("G: FAILED %b cal_fail %b g %h lock %b", dut.state == ST_FAILED,
                    dut.cal_fail, dut.g_work, lock));
    repeat (2) @(posedge clk_ref);
    #0.3;
    rreg(A_IRQ, r);
    check(r[3] && irq, "G: IRQ cal_fail flag and irq");
    force_lms = 1'b0;
    repeat (300) @(posedge clk_ref);
    check(dut.state == ST_FAILED && !lock, "G: stays FAILED, no lock");

    // ---- G2. the LMS still slewing (its slew stage held by force): CALIBRATE ends in
    // FAILED with cal_fail, no lock; and no lock from TRACK while it slews ----
    wreg(A_CTRL, 32'h0);
    force dut.lms_slew = 1'b1;
    c_cal = 0;
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_CALIBRATE, 1000);
    c_cal = got;
    wait_state(ST_FAILED, 1500);
    got = got - c_cal;
    check(dut.state == ST_FAILED && dut.cal_fail && !lock && got == 256,
          $sformatf("G2: slewing at the end of CALIBRATE: FAILED %b cal_fail %b lock %b, %0d cycles after CALIBRATE (256)",
                    dut.state == ST_FAILED, dut.cal_fail, lock, got));
    // a preset start with lms_en (CTRL 0x15): TRACK, no lock while slewing, lock once not
    wreg(A_CTRL, 32'h0);
    wreg(A_BAND, 32'(dut.bd));
    wreg(A_PRESET_INT, 32'(dut.integ));
    wreg(A_ACQ_CYCLES, 32'd64);
    wreg(A_CTRL, 32'h15);
    repeat (600) @(posedge clk_ref);
    #0.3;
    check(dut.state == ST_TRACK && !lock,
          $sformatf("G2: preset start, LMS slewing: state %0d (TRACK 5), lock %b (0)", dut.state,
                    lock));
    release dut.lms_slew;
    mark();
    wait_state(ST_LOCKED, 600);
    check(lock, "G2: lock once the LMS no longer slews");
    wreg(A_CTRL, 32'h0);
    wreg(A_ACQ_CYCLES, 32'(RST_ACQ_CYCLES));

    // ---- R6. the TRACK gains scaled by the measured fine step ----
    wreg(A_CTRL, 32'h0);
    wreg(A_FINE_CFG, 32'd40);
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000 && lock, $sformatf("R6: cold start with the fine step: LOCKED in %0d", got));
    rreg(A_RB_FINE, r);
    begin : r6
      real kexp, rexp, bexp, aexp;
      kexp = f_of(int'(bd), 128) * 0.0004 * 255.0 * 64.0;
      rexp = 40.0 / real'(r[9:0]);
      bexp = real'(dut.trk_beta) * real'(r[27:16]) / 256.0;
      aexp = real'(dut.trk_alpha) * real'(r[27:16]) / 256.0;
      check(real'(r[9:0]) > kexp - 1.5 && real'(r[9:0]) < kexp + 1.5,
            $sformatf("R6: kf %0d (model %.2f)", r[9:0], kexp));
      check(real'(r[27:16]) / 256.0 <= rexp && real'(r[27:16]) / 256.0 > rexp - 1.0 / 256.0,
            $sformatf("R6: r %.5f = 40/kf %.5f, floored to 1/256", real'(r[27:16]) / 256.0, rexp));
      check(real'(dut.beta_trk) <= bexp && real'(dut.beta_trk) > bexp - 1.0,
            $sformatf("R6: beta_trk %0d = TRK_BETA*r %.1f", dut.beta_trk, bexp));
      // the TRACK integral gain scaled with it, and the gear shift ends on the scaled one
      check(real'(dut.alpha_trk) <= aexp && real'(dut.alpha_trk) > aexp - 1.0,
            $sformatf("R6: alpha_trk %0d = TRK_ALPHA*r %.1f", dut.alpha_trk, aexp));
      check(dut.u_gear.trk_alpha == dut.alpha_trk && dut.u_gear.beta_trk == dut.beta_trk,
            "R6: the gear shift's TRACK gains are the scaled ones");
      $display("info: R6: band %0d, kf %0d (model %.2f), r %.4f, TRACK beta %.4f -> %.4f codes; LOCKED at %0d",
               bd, r[9:0], kexp, real'(r[27:16]) / 256.0, real'(dut.trk_beta) / 1048576.0,
               real'(dut.beta_trk) / 1048576.0, got);
    end
    check(st_len[ST_BAND_SEARCH] <= 133 + 2 * 37 + 2,
          $sformatf("R6: BAND_SEARCH %0d cycles with the fine windows", st_len[ST_BAND_SEARCH]));
    wreg(A_FINE_CFG, 32'd0);

    // ---- S. a long gear shift: lock waits for its end ----
    // stages of 15 updates, the tail 45, TRK_ALPHA 1/1024: 7 tail stages, the shift runs
    // some 350 cycles past the relock's ACQUIRE, well beyond the detector's first verdicts
    wreg(A_SEQ_CFG, RST_SEQ_CFG | 32'h0000_F000);
    wreg(A_TRK_ALPHA, 32'h0000_0400);
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000, $sformatf("S: cold start LOCKED after %0d", got));
    wreg(A_FCW, 32'h0015_5400);
    mark();
    wait_state(ST_ACQUIRE, 300);
    while (!dut.shift_busy && t_cyc < 400) @(posedge clk_ref);
    while (dut.shift_busy && t_cyc < 1200) begin
      @(posedge clk_ref);
      #0.3;
    end
    got = t_cyc;
    wait_state(ST_LOCKED, 1500);
    check(got >= 48 + 32 + 160 && t_cyc - got <= 96,
          $sformatf("S: shift ended %0d cycles after the write (>= 240), LOCKED %0d after it", got,
                    t_cyc - got));
    check(!lock_in_shift, "A..S: lock rose while the gear shift ran");
    $display("info: S long gear shift: ended %0d cycles after the FCW write, LOCKED %0d later",
             got, t_cyc - got);
    wreg(A_SEQ_CFG, RST_SEQ_CFG);
    setup_gains();

    // ---- H. force_band ----
    wreg(A_BAND, 32'd19);
    cold_start(32'h0014_5000, 32'h39);  // + force_band
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000 && int'(bd) == 19 && st_len[ST_BAND_SEARCH] == 0 && !fcnt_outside,
          $sformatf("H: force_band: LOCKED after %0d, bd %0d, no search", got, bd));

    // ---- T. the register map's reset gains (no gain writes): cold start and relock ----
    wreg(A_ACQ_BETA, 32'(RST_ACQ_BETA));
    wreg(A_ACQ_ALPHA, 32'(RST_ACQ_ALPHA));
    wreg(A_TRK_BETA, 32'(RST_TRK_BETA));
    wreg(A_TRK_ALPHA, 32'(RST_TRK_ALPHA));
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_LOCKED, 1500);
    check(got <= 1000 && lock, $sformatf("T: reset gains: cold start LOCKED after %0d (<= 1000)",
                                         got));
    $display("info: T reset gains: cold start LOCKED at %0d", got);
    repeat (100) @(posedge clk_ref);
    wreg(A_FCW, 32'h0015_5400);        // 21.328125
    mark();
    wait_state(ST_RELOCK, 10);
    wait_state(ST_LOCKED, 600);
    check(st_first[ST_RELOCK] == 1 && got <= 250,
          $sformatf("T: reset gains: relock LOCKED after %0d (<= 250)", got));
    $display("info: T reset gains: relock LOCKED at %0d", got);

    // ---- U. relock and rails (review R18, R25, R26) ----
    setup_gains();
    // U1. an FCW write before the first lock restarts the cold start
    cold_start(32'h0014_5000, 32'h31);
    wait_state(ST_ACQUIRE, 400);
    wreg(A_FCW, 32'h0014_CCCD);        // 20.8: band 20 at fine 128
    mark();
    wait_state(ST_BIAS, 4);
    check(dut.state == ST_BIAS, $sformatf("U1: a write in ACQUIRE before the first lock: BIAS (state %0d)",
                                          dut.state));
    wait_state(ST_LOCKED, 1500);
    nb = nearest_band(20.8);
    check(got <= 1000 && int'(bd) == nb,
          $sformatf("U1: the restarted cold start LOCKED after %0d, band %0d (nearest %0d)", got, bd, nb));
    // U2. a relock past its budget (RL_BUDGET 8: 32 cycles) sets rl_late and IRQ[4], and locks
    repeat (50) @(posedge clk_ref);
    wreg(A_IRQ, 32'h3F);
    wreg(A_RELOCK_CFG, 32'h0840_2D48);
    wreg(A_FCW, 32'h0016_0000);        // 22.0
    mark();
    wait_state(ST_RELOCK, 4);
    wait_state(ST_LOCKED, 600);
    rreg(A_STATUS, r);
    check(got <= 250 && r[25] && !r[26], $sformatf("U2: relock LOCKED after %0d, STATUS rl_late %b self %b",
                                                   got, r[25], r[26]));
    rreg(A_IRQ, r);
    check(r[4] && irq, $sformatf("U2: IRQ %b, irq %b", r[5:0], irq));
    wreg(A_RELOCK_CFG, RST_RELOCK_CFG);
    wreg(A_IRQ, 32'h3F);
    // U3. the DCO drifts 7 % fast in lock (beyond the fine range): the integrator rails, LOST,
    // then after RAIL_N updates in LOST a relock by itself, STATUS[26] and IRQ[5]; its local
    // search reaches one band, so a drift of several bands then rails in ACQUIRE or TRACK and
    // falls back to the full search: lock again within 1500 cycles
    repeat (50) @(posedge clk_ref);
    fscale = 1.07;
    mark();
    wait_state(ST_LOST, 200);
    check(dut.state == ST_LOST, $sformatf("U3: LOST after the drift (%0d cycles)", got));
    wait_state(ST_RELOCK, 300);
    check(dut.state == ST_RELOCK, $sformatf("U3: a relock by itself (at %0d)", got));
    wait_state(ST_LOCKED, 1500);
    rreg(A_STATUS, r);
    nb = nearest_band(22.0);
    check(lock && r[26] && int'(bd) == nb,
          $sformatf("U3: LOCKED again after %0d, self %b, band %0d (nearest %0d)", got, r[26], bd, nb));
    rreg(A_IRQ, r);
    check(r[5] && r[1], $sformatf("U3: IRQ %b (loss and self)", r[5:0]));
    fscale = 1.0;
    $display("info: U3 drift 7 %%: LOST at %0d, self relock at %0d, BIAS at %0d, LOCKED at %0d, band %0d",
             st_first[ST_LOST], st_first[ST_RELOCK], st_first[ST_BIAS], got, bd);
    // U4. a preset start given the band law relocks on an FCW write (review R18's preset start)
    wreg(A_CTRL, 32'h0);
    wreg(A_FCW, 32'h0014_5000);        // 20.3125: band 19 (5.1 GHz at fine 128), fine 139
    wreg(A_BAND, 32'd19);
    wreg(A_PRESET_INT, 32'h08B0_0000);
    wreg(A_FINE_CFG, 32'd33 << 16);    // kf of band 19 (64*5.1*0.0004*255 = 33.3)
    wreg(A_PRESET_LAW, (32'd6 << 16) | 32'd326);
    th = 0.05;
    wreg(A_CTRL, 32'h15);              // run, preset, lms_en
    mark();
    wait_state(ST_LOCKED, 600);
    check(lock, $sformatf("U4: the preset start LOCKED after %0d", got));
    repeat (50) @(posedge clk_ref);
    wreg(A_FCW, 32'h0015_5400);        // 21.328125
    mark();
    wait_state(ST_RELOCK, 4);
    check(dut.state == ST_RELOCK, "U4: RELOCK after the preset start's lock");
    wait_state(ST_ACQUIRE, 200);
    $display("info: U4 preset law: ACQUIRE from integrator %.2f", real'(dut.integ) / 1048576.0);
    wait_state(ST_LOCKED, 600);
    nb = nearest_band(21.328125);
    check(got <= 250 && int'(bd) == nb,
          $sformatf("U4: relock from the preset start LOCKED after %0d (<= 250), band %0d (nearest %0d), integrator %.2f",
                    got, bd, nb, real'(dut.integ) / 1048576.0));
    wreg(A_PRESET_LAW, 32'h0);
    wreg(A_FINE_CFG, 32'h0);

    report("seq", 0);
  end

  initial begin
    #1ms;
    $display("FAIL: time-out");
    report("seq", 1);
  end

endmodule
