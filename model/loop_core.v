// RUFEL model core: the behavioural divider, precharge generator + ICS-DTC, bang-bang detector
// and frequency counter of the model bench (bench/model.sp), co-simulated by d_cosim
// (Verilator). Everything between the Verilog-A DCO and the logic, with the timing computed
// from fitted DCO edge times, so that the deck can take large time steps.
//
//   in  = {dh, ck, p4..p0, s3..s0, df3..df0, fcnt_en, lock}      (17 bits)
//   out = {div_r, dtc_out, ref_clk, late, jc11..jc0}             (16 bits)
//
// DCO edges. ck reaches the core through an adc_bridge, which sees a crossing only at a time
// point of the analog solution: up to one time step late. Each rising edge's time is the end
// point of a least-squares line through the last NFIT edges as seen, less tin (the bridge's
// delay plus half the mean step): a period steady over NFIT edges is all it assumes.
// Edge n (from 0) is E(n); E0 of a divider cycle is the DCO edge that raises div_r.
//
// Divider (latency 0, as the transistor divider): the ratio on p at div_r's rising edge k sets
// the interval from edge k to edge k+1 (ratios below 8 count 8). div_r rises d_div after its
// DCO edge and falls d_div after the DCO edge two periods later (E2). The logic's divider hold
// dh (its relock's realignment) is taken at each rising DCO edge: an edge with dh high does not
// count (the count, and div_r's count to its fall, are kept), so an interval that holds h such
// edges is its ratio + h DCO periods. The precharge generator's taps, the DTC and the counter
// run on (every DCO edge is a tap).
//
// Precharge generator and ICS-DTC (P = 11, K = 8, M = 16). The code sampled on div_r edge k
// (s, df; s above 10 counts as 10) is used on edge k+1. With c = 16*s + f, the precharge is
// measured on the fitted taps, as the circuit's windows are:
//   pre   = ( f*(E12 - E(11-s)) + (16-f)*(E12 - E(12-s)) ) / 16            = c*Tdco/16
//   D(c)  = d0 - kg*pre/K + inl(c)                                          (K = 8)
//   dtc_out rises at E12 + D(c), falls at E4 of the next divider cycle + d_clr.
// d0 (delay at code 0 from E12), kg (the measured step over the ideal Tdco/128) and inl (the
// residual of the measured delays from their least-squares line at codes 0 44 88 132 175,
// linear between) are fitted to this corner's transistor DTC.
//
// Reference and detector. The reference is the bench's ideal 250 MHz clock, as ref_clk at the
// detector's pin: t_ref(k) = tref0 + k*tref (plusargs), made here so that no time step blurs
// its edges; ref_clk rises d_rck after each (0: the record's times are ref_clk's; half high).
// With +ref_after=T (ps, > 0) tref0 is set by the DTC instead: edge 0 comes ref_lead before
// the first DTC edge after T (a phase step of ref_lead from a chosen start), and there are no
// reference edges before it. With +ref_fall=N (> 0) in its place, edge 0 comes ref_lead before
// the DTC edge of the divider cycle whose div_r falling edge is the N-th after +rst_at (ps, the
// time the logic sees its reset released): the logic's clk_div domain counts those edges (its
// MASH takes its first step on the third), so N names the modulator's state at that edge, the
// same in any run of the same logic whatever its divider did before the reset. The decision
// on reference edge k is the level of dtc_out at t_ref(k) + skew (the detector's threshold at
// the pins, positive with dtc_out after the reference): late = 1 if dtc_out is still low
// there. late is retimed on the falling edge of ref_clk (d_late after it).
//
// Frequency counter: while fcnt_en is high, a divide-by-2 of the DCO clocks a 12-stage
// Johnson counter jc (48 DCO cycles a wrap), each step d_jc after its DCO edge; it restarts
// from zero on the first DCO edge after fcnt_en rises; gated, it holds.
//
// Records (plusarg +log:FILE, one line each; a "=" would make ngspice read the path as an expression):
//   R k t_ref t_dtc late      reference edge k (ps), the DTC edge nearest to it, the decision
//   D n t                     each div_r edge: its DCO edge's index n and fitted time (ps)
//   L t v                     the lock input changed to v at t
//   E n t_seen t_fit          every DCO edge as seen and as fitted (only with +edges=1)
//   J t jc fcnt_en            each counter step (only with +edges=1)
// and, with +clog:FILE, a second file, one line a divider cycle, written at its DTC edge:
//   C n nfall p c t_fall t_x  E0's index n, the index of the cycle's div_r falling edge after
//                             rst_at (0 before it), the ratio p sampled at E0, the DTC code c
//                             = 16*s + f in use, div_r's falling edge and the DTC edge (ps)
// Plusargs (ps unless named): +tin_ps= (3) +tout_ps= (d_cosim delay and half the output
// ramp taken off each output, 1) +d_div= (30) +d0= (400) +kg= (1.0) +inl0= .. +inl4= (0)
// +d_clr= (50) +tref0= (20000) +tref= (4000) +nref= (reference edges, 0: none) +d_rck= (0)
// +ref_after= (0: off) +ref_fall= (0: off) +rst_at= (0) +ref_lead= (10)
// +skew= (0) +d_late= (40) +d_jc= (30) +log: (no records)
`timescale 1ps/1fs
module loop_core(input wire [16:0] in, output wire [15:0] out);
  localparam integer NFIT = 16;
  localparam integer NT = 16;     // taps kept per divider cycle

  wire       dh      = in[16];
  wire       ck      = in[15];
  wire [4:0] p       = in[14:10];
  wire [3:0] s_in    = in[9:6];
  wire [3:0] df_in   = in[5:2];
  wire       fcnt_en = in[1];
  wire       lock    = in[0];

  reg div_r, dtc_out, ref_clk, late;
  reg [11:0] jc;
  assign out = {div_r, dtc_out, ref_clk, late, jc};

  real tin, tout, d_div, d0, kg, d_clr, tref0, tref, d_rck, skew, d_late, d_jc;
  real ref_after, ref_lead, rst_at;
  reg  ref_go;
  real inl [0:4];
  integer nref, fd, edges_rec, ref_fall, fdc;
  reg [8*256-1:0] logname, clogname;

  // ---- fitted DCO edges ----
  real    tseen [0:NFIT-1];
  integer nck;                     // DCO edges seen
  real    tfit;                    // fitted time of the latest edge
  real    sk, st, skk, skt, kb, tb;
  integer i, m, k0;

  // ---- divider ----
  integer cnt, hi_left;
  integer nfall;                   // div_r falling edges after rst_at
  integer fall_cyc, p_cyc;         // this cycle's falling-edge index and ratio
  real    t_fall;                  // this cycle's div_r falling edge

  // ---- precharge generator and DTC ----
  real    tap [0:NT-1];            // fitted E0..E15 of the running cycle
  integer ntap;                    // taps seen in this cycle (E0 = 1)
  integer su, fu, sn, fn_;         // code in use; code sampled for the next cycle
  real    pre, dly, t_x;
  real    rise_t [0:3];            // last DTC rises (exact), newest at index 0
  real    fall_t [0:3];
  integer c;

  // ---- detector ----
  integer kref;
  real    tr, tbest;
  reg     dec, late_next;

  // ---- counter ----
  reg half, en_prev;

  function automatic real after(input real t);
    begin
      after = t - $realtime;
      if (after < 0.001) after = 0.001;
    end
  endfunction

  // inl(c): linear between the codes 0 44 88 132 175
  function automatic real inl_at(input integer cc);
    integer j;
    real c0, c1;
    begin
      j = (cc >= 132) ? 3 : cc / 44;
      c0 = 44.0 * j;
      c1 = (j == 3) ? 175.0 : 44.0 * (j + 1);
      inl_at = inl[j] + (inl[j+1] - inl[j]) * (cc - c0) / (c1 - c0);
    end
  endfunction

  // dtc_out at time t: high from a rise to the fall after it
  function automatic reg level_at(input real t);
    integer j;
    real lr, lf;
    begin
      lr = -1.0e30; lf = -1.0e30;
      for (j = 0; j < 4; j = j + 1) begin
        if (rise_t[j] <= t && rise_t[j] > lr) lr = rise_t[j];
        if (fall_t[j] <= t && fall_t[j] > lf) lf = fall_t[j];
      end
      level_at = (lr > lf);
    end
  endfunction

  initial begin
    if (!$value$plusargs("tin_ps=%f", tin)) tin = 3.0;
    if (!$value$plusargs("tout_ps=%f", tout)) tout = 1.0;
    if (!$value$plusargs("d_div=%f", d_div)) d_div = 30.0;
    if (!$value$plusargs("d0=%f", d0)) d0 = 400.0;
    if (!$value$plusargs("kg=%f", kg)) kg = 1.0;
    if (!$value$plusargs("inl0=%f", inl[0])) inl[0] = 0.0;
    if (!$value$plusargs("inl1=%f", inl[1])) inl[1] = 0.0;
    if (!$value$plusargs("inl2=%f", inl[2])) inl[2] = 0.0;
    if (!$value$plusargs("inl3=%f", inl[3])) inl[3] = 0.0;
    if (!$value$plusargs("inl4=%f", inl[4])) inl[4] = 0.0;
    if (!$value$plusargs("d_clr=%f", d_clr)) d_clr = 50.0;
    if (!$value$plusargs("tref0=%f", tref0)) tref0 = 20000.0;
    if (!$value$plusargs("tref=%f", tref)) tref = 4000.0;
    if (!$value$plusargs("nref=%d", nref)) nref = 0;
    if (!$value$plusargs("d_rck=%f", d_rck)) d_rck = 0.0;
    if (!$value$plusargs("ref_after=%f", ref_after)) ref_after = 0.0;
    if (!$value$plusargs("ref_lead=%f", ref_lead)) ref_lead = 10.0;
    if (!$value$plusargs("ref_fall=%d", ref_fall)) ref_fall = 0;
    if (!$value$plusargs("rst_at=%f", rst_at)) rst_at = 0.0;
    if (ref_fall > 0 && ref_after > 0.0) $fatal(1, "loop_core: +ref_after and +ref_fall both given");
    ref_go = 1'b0;
    if (!$value$plusargs("skew=%f", skew)) skew = 0.0;
    if (!$value$plusargs("d_late=%f", d_late)) d_late = 40.0;
    if (!$value$plusargs("d_jc=%f", d_jc)) d_jc = 30.0;
    if (!$value$plusargs("edges=%d", edges_rec)) edges_rec = 0;
    fd = 0;
    if ($value$plusargs("log:%s", logname)) begin
      fd = $fopen(logname, "w");
      if (fd == 0) $fatal(1, "loop_core: can't open the record file");
    end
    fdc = 0;
    if ($value$plusargs("clog:%s", clogname)) begin
      fdc = $fopen(clogname, "w");
      if (fdc == 0) $fatal(1, "loop_core: can't open the code record file");
    end
    nck = 0; tfit = 0.0;
    cnt = 1; hi_left = 0;          // the first DCO edge raises div_r
    nfall = 0; fall_cyc = 0; p_cyc = 0; t_fall = 0.0;
    ntap = NT; su = 0; fu = 0; sn = 0; fn_ = 0;
    for (i = 0; i < 4; i = i + 1) begin rise_t[i] = -1.0e30; fall_t[i] = -1.0e30; end
    kref = 0; late_next = 1'b0;
    half = 1'b0; en_prev = 1'b0;
    div_r = 1'b0; dtc_out = 1'b0; ref_clk = 1'b0; late = 1'b0; jc = 12'd0;
  end

  // ---- every rising DCO edge: fitted time, divider, taps, counter ----
  always @(posedge ck) begin
    tseen[nck % NFIT] = $realtime;
    nck = nck + 1;
    m = (nck < NFIT) ? nck : NFIT;
    k0 = nck - m;
    if (m < 3) begin
      tfit = $realtime - tin;
    end else begin
      sk = 0.0; st = 0.0;
      for (i = 0; i < m; i = i + 1) begin
        sk = sk + i;
        st = st + tseen[(k0 + i) % NFIT];
      end
      kb = sk / m; tb = st / m;
      skk = 0.0; skt = 0.0;
      for (i = 0; i < m; i = i + 1) begin
        skk = skk + (i - kb) * (i - kb);
        skt = skt + (i - kb) * (tseen[(k0 + i) % NFIT] - tb);
      end
      tfit = tb + (skt / skk) * ((m - 1) - kb) - tin;
    end

    if (fd != 0 && edges_rec != 0) $fwrite(fd, "E %0d %.4f %.4f\n", nck - 1, $realtime, tfit);

    // taps of the running cycle (E1.. after the div_r edge)
    if (ntap < NT) begin
      tap[ntap] = tfit;
      if (ntap == 4) dtc_out <= #(after(tfit + d_clr - tout)) 1'b0;
      if (ntap == 4) begin
        fall_t[3] = fall_t[2]; fall_t[2] = fall_t[1]; fall_t[1] = fall_t[0];
        fall_t[0] = tfit + d_clr;
      end
      if (ntap == 12) begin
        pre = (fu * (tap[12] - tap[11 - su]) + (16 - fu) * (tap[12] - tap[12 - su])) / 16.0;
        c = 16 * su + fu;
        dly = d0 - kg * pre / 8.0 + inl_at(c);
        t_x = tap[12] + dly;
        dtc_out <= #(after(t_x - tout)) 1'b1;
        rise_t[3] = rise_t[2]; rise_t[2] = rise_t[1]; rise_t[1] = rise_t[0];
        rise_t[0] = t_x;
        if (!ref_go && ((ref_after > 0.0 && t_x > ref_after) || (ref_fall > 0 && fall_cyc == ref_fall))) begin
          tref0 = t_x - ref_lead;
          ref_go = 1'b1;
        end
        if (fdc != 0) $fwrite(fdc, "C %0d %0d %0d %0d %.4f %.4f\n", nck - 1 - ntap, fall_cyc, p_cyc, c, t_fall, t_x);
      end
      ntap = ntap + 1;
    end

    // divider: an edge with dh high is held (not counted); else this edge ends a count or
    // counts down
    if (dh) begin
      // held: cnt and hi_left kept
    end else if (cnt <= 1) begin
      cnt = (p < 5'd8) ? 8 : {27'd0, p};
      p_cyc = {27'd0, p};
      fall_cyc = 0;
      div_r <= #(after(tfit + d_div - tout)) 1'b1;
      hi_left = 3;
      // a new divider cycle: this edge is E0; the code sampled now is used next cycle
      tap[0] = tfit;
      ntap = 1;
      su = sn; fu = fn_;
      sn = (s_in > 4'd10) ? 10 : {28'd0, s_in};
      fn_ = {28'd0, df_in};
      if (fd != 0) $fwrite(fd, "D %0d %.4f\n", nck - 1, tfit);
    end else begin
      cnt = cnt - 1;
    end
    if (!dh && hi_left > 0) begin
      hi_left = hi_left - 1;
      if (hi_left == 0) begin
        div_r <= #(after(tfit + d_div - tout)) 1'b0;
        t_fall = tfit + d_div;
        if (t_fall > rst_at) begin
          nfall = nfall + 1;
          fall_cyc = nfall;
        end
      end
    end

    // counter: restarted from zero as fcnt_en rises; divide by 2, then a Johnson step
    if (fcnt_en && !en_prev) begin
      half = 1'b0;
      jc <= #(after(tfit + d_jc - tout)) 12'd0;
    end else if (fcnt_en) begin
      half = ~half;
      if (half) jc <= #(after(tfit + d_jc - tout)) {jc[10:0], ~jc[11]};
    end
    en_prev = fcnt_en;
  end

  // ---- reference edges and decisions ----
  initial begin
    if (nref > 0 && (ref_after > 0.0 || ref_fall > 0)) wait (ref_go);
    if (nref > 0) #(after(tref0 + d_rck - tout));
    while (kref < nref) begin
      tr = tref0 + kref * tref;
      ref_clk = 1'b1;
      #(tref / 2.0);
      ref_clk = 1'b0;
      // the decision of edge kref, at its threshold, now that every DTC edge near it is known
      dec = ~level_at(tr + skew);
      late_next = dec;
      tbest = rise_t[0];
      for (i = 1; i < 4; i = i + 1)
        if ((rise_t[i] - tr) * (rise_t[i] - tr) < (tbest - tr) * (tbest - tr)) tbest = rise_t[i];
      if (fd != 0) $fwrite(fd, "R %0d %.4f %.4f %0d\n", kref, tr, tbest, dec);
      kref = kref + 1;
      if (kref < nref) #(after(tref0 + kref * tref + d_rck - tout));
    end
    if (fd != 0) $fflush(fd);
  end

  // the retiming flop's output, d_late after the falling edge of ref_clk
  always @(negedge ref_clk) late <= #(d_late) late_next;

  always @(lock) if (fd != 0) $fwrite(fd, "L %.4f %0d\n", $realtime, lock);
  always @(fcnt_en) if (fd != 0 && edges_rec != 0) $fwrite(fd, "F %.4f %0d\n", $realtime, fcnt_en);
  always @(jc) if (fd != 0 && edges_rec != 0) $fwrite(fd, "J %.4f %03x %0d\n", $realtime, jc, fcnt_en);

  final begin
    if (fd != 0) $fclose(fd);
    if (fdc != 0) $fclose(fdc);
  end
endmodule
