// RUFEL logic, top level. Register map: header of rufel_pkg.
//
// Clock domains
//   clk_ref (ref_clk from the detector's buffer), rising edge: registers, start and gear
//     control, PI loop filter. late is sampled on the rising edge; fn, bd, dco_en, bias_en
//     change right after it.
//   clk_div (div_r), falling edge: MASH-1, ratio and DTC code; ratio, s, df change right after
//     the falling edge and are sampled by the analog side on the rising edge (see
//     rufel_divctl for the latencies).
// Reset: rst_n asserts asynchronously in both domains; each domain releases it through its
//   own two-flop synchroniser (clk_ref rising, clk_div falling). With a clock stopped, its
//   domain stays in reset with known outputs.
// Crossing: FCW and g go from clk_ref to clk_div through a toggle handshake (rufel_hs_src,
//   rufel_hs_dst): the word is captured only while it is held still, at any phase of the
//   two clocks, and a change arrives within about two round trips (within 10 reference
//   cycles in the bench, clocks near 250 MHz).
//
// Reset values: the registers' reset values are parameters (*_RST, defaults the RST_*
//   constants of rufel_pkg, so a plain instance is the register map's reset). FCW_RST and
//   G_RST are clamped as a write would be, and the reset values of everything that follows
//   the registers are taken from them: bd = BAND_RST, the FCW and g on both sides of the
//   handshake, the ratio (FCW_RST's integer part), and the integrator (PRESET_INT_RST, or
//   mid-scale 128.0 if CTRL_RST has run without preset). With run and preset in CTRL_RST
//   the loop is started at reset (rufel_seq); with run alone, reset starts the cold start
//   in BIAS (bd = 32, fn = 128, dco_en and bias_en from right after the first edge).
//   Preset: counting edges from the first one after rst_n rises as edge 1, each domain's
//   synchroniser releases after its edge 2; rising edge 3 of clk_ref
//   takes the first PI update (fn may change right after it) and dco_en and bias_en rise
//   right after it; falling edge 3 of clk_div takes the first MASH step from acc = 0 with
//   the FCW and g of reset (ratio, s, df change right after it).
// The start-up contract (cold start, preset start, relock, status, irq): rufel_pkg's header.
// Blocks: rufel_regs (registers, IRQ), rufel_seq (states, gears), rufel_band (band search,
//   owns bd and fcnt_en) fed by rufel_jcnt (jc synchronisers and increment), rufel_gear (the
//   PI gains' shift from ACQUIRE to TRACK after a cold start), rufel_bscale (both gears'
//   gains scaled by the band's fine step, R6), rufel_slip (divider slips in
//   the shift's capture stage), rufel_pi (loop filter), rufel_lms (DTC gain, fed by
//   rufel_divctl's acc_out across the clocks with the
//   known phase of lock, PAIR_LAT), rufel_lockdet (lock and loss), rufel_rlpre (the relock's
//   integrator preset and first ratio, R18), and rufel_divctl (clk_div; it takes the slip
//   counts and the realignment request through its own synchronisers).
// dh (divider hold, R18): dh_div (clk_div, falling edge) and dh_ref (clk_ref, rising edge,
//   low from the edge that sees dh_div through a synchroniser) ANDed: it rises right after a
//   falling edge of div_r and falls right after a rising edge of clk_ref, one flop changing
//   at a time, and is low outside a relock's ALIGN.
// The preset start (CTRL run + preset) behaves as in version 1, cycle for cycle, on every
// pin: bd, fn, ratio, s, df, dco_en, bias_en; fcnt_en stays 0; lock may rise once the lock
// detector has seen its quiet windows after ACQUIRE; irq only with irq_en. (With FINE_CFG's
// FINE_REF and KF_PRESET both set, its gains are scaled as a cold start's: rufel_bscale;
// at their reset values, 0, not.)
`timescale 1ns / 1ps

module rufel_logic
  import rufel_pkg::*;
#(
    parameter int RATIO_LAT = 0,                 // see rufel_divctl
    parameter int CODE_LAT  = 1,                 // see rufel_divctl
    parameter int PAIR_LAT  = CODE_LAT + 2,      // see rufel_lms and rufel_pkg's header
    parameter logic [GW-1:0] G_MIN = G_MIN_Q,    // g clamps, Q2.14 (0.75)
    parameter logic [GW-1:0] G_MAX = G_MAX_Q,    // (1.35)
    // register reset values, in the register formats (rufel_pkg header)
    parameter logic [5:0]    CTRL_RST       = RST_CTRL,
    parameter logic [20:0]   FCW_RST        = RST_FCW,
    parameter logic [5:0]    BAND_RST       = RST_BAND,
    parameter logic [IW-1:0] PRESET_INT_RST = RST_PRESET_INT,
    parameter logic [GW-1:0] G_RST          = RST_G,
    parameter logic [IW-1:0] ACQ_BETA_RST   = RST_ACQ_BETA,
    parameter logic [IW-1:0] ACQ_ALPHA_RST  = RST_ACQ_ALPHA,
    parameter logic [IW-1:0] TRK_BETA_RST   = RST_TRK_BETA,
    parameter logic [IW-1:0] TRK_ALPHA_RST  = RST_TRK_ALPHA,
    parameter logic [15:0]   ACQ_CYCLES_RST = RST_ACQ_CYCLES,
    parameter logic [31:0]   LMS_CFG_RST    = RST_LMS_CFG,
    parameter logic [31:0]   LOCK_CFG_RST   = RST_LOCK_CFG,
    parameter logic [31:0]   SEQ_CFG_RST    = RST_SEQ_CFG,
    parameter logic [9:0]    FINE_REF_RST   = RST_FINE_REF,
    parameter logic [9:0]    KF_PRESET_RST  = RST_KF_PRESET,
    parameter logic [31:0]   RELOCK_CFG_RST = RST_RELOCK_CFG,
    parameter logic [31:0]   PRESET_LAW_RST = RST_PRESET_LAW
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        late,
    input  logic [11:0] jc,          // fcnt's Johnson count, for the band search
    input  logic [4:0]  addr,
    input  logic [31:0] wdata,
    input  logic        wr,
    output logic [31:0] rdata,
    output logic [5:0]  bd,
    output logic [7:0]  fn,
    output logic [4:0]  ratio,
    output logic [3:0]  s,
    output logic [3:0]  df,
    output logic        fcnt_en,
    output logic        dco_en,
    output logic        bias_en,
    output logic        lock,
    output logic        irq,
    output logic        dh           // divider hold (relock realignment)
);

  // ---- reset values that follow the registers ----
  // FCW and g as the registers hold them after reset (the same clamps as rufel_regs).
  localparam logic [4:0] FCW_INT_R = (FCW_RST[20:16] < FCW_INT_MIN) ? FCW_INT_MIN
                                   : (FCW_RST[20:16] > FCW_INT_MAX) ? FCW_INT_MAX
                                   : FCW_RST[20:16];
  localparam logic [20:0]   FCW_R = {FCW_INT_R, FCW_RST[15:0]};
  localparam logic [GW-1:0] G_R   = (G_RST < G_MIN) ? G_MIN : (G_RST > G_MAX) ? G_MAX : G_RST;
  // The integrator at reset: the start's load value when CTRL_RST starts the loop (rufel_seq),
  // else PRESET_INT, which it follows while stopped.
  localparam logic [IW-1:0] INT_R = (CTRL_RST[C_RUN] && !CTRL_RST[C_PRESET]) ? MID_INT
                                  : PRESET_INT_RST;

  // ---- resets ----
  logic rst_ref_n, rst_div_n;

  rufel_sync2 #(.NEG(1'b0)) u_rst_ref (
      .clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n)
  );
  rufel_sync2 #(.NEG(1'b1)) u_rst_div (
      .clk(clk_div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n)
  );

  // ---- registers ----
  logic [5:0]    ctrl;
  logic [20:0]   fcw, fcw_eff;
  logic [5:0]    band;
  logic [IW-1:0] preset_int, acq_beta, acq_alpha, trk_beta, trk_alpha;
  logic [GW-1:0] g_reg, g_work;
  logic [15:0]   acq_cycles;
  logic [31:0]   lms_cfg, seq_cfg;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]   lock_cfg;       // its fields: rufel_pkg header (the bits between read 0 use)
  logic          srch_busy;      // for benches
  logic          ld_verdict;     // for benches
  /* verilator lint_on UNUSEDSIGNAL */
  logic          fcw_wr;
  logic [9:0]    fine_ref, kf, kf_pre;
  logic [11:0]   bs_r;
  logic          fine_on, kf_ok;
  logic [7:0]    fine_code;
  logic [IW-1:0] beta_trk, alpha_trk, pi_load_val;   // TRACK gains per band (rufel_bscale)
  logic [IW-1:0] beta_acq, alpha_acq;                // ACQUIRE gains per band (rufel_bscale)
  logic [26:0]   status;
  logic [31:0]   relock_cfg;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]   preset_law;     // its fields [9:0] and [25:16]
  logic          inv_ok;         // 1/kf ready (for benches)
  /* verilator lint_on UNUSEDSIGNAL */
  logic          rl_late, self_f, ev_late, ev_self;
  logic          law_ok, law_load, self_load, nudge_up, nudge_dn;
  logic          rl_req, dh_ref, dh_div, dh_div_s;
  logic [5:0]    b0;
  logic [IW-1:0] i0, pre_val;
  logic [20:0]   fcw0;
  logic          pre_lo, pre_hi;
  logic [13:0]   x1;
  logic [9:0]    kf_use;
  logic [IW-1:0] integ;
  logic [3:0]    state;
  logic          gear, load, update, rail_lo, rail_hi;
  logic          pre_run, shift_go, shift_busy;
  logic [3:0]    gear_k;
  logic [IW-1:0] gear_beta, gear_alpha;
  logic [IW-1:0] load_val;
  logic          lost, band_fail, cal_fail, lms_hold, cal_tmp;
  logic          ev_lock, ev_loss, ev_band, ev_cal;
  // band search
  logic [4:0]    inc;
  logic          go_cold, go_relock, srch_stop, use_reg, park;
  logic          srch_done, srch_fail, slope_ok;
  logic [5:0]    found;
  logic [9:0]    c_found, slope;
  // lock detector
  logic          ld_clear, ld_en, quiet_ok, loud_ok;
  // LMS
  logic          lms_load, lms_run, lms_mean_en, lms_clamp;
  logic [4:0]    mu_now;
  logic          lms_slew, lms_wait, lms_used, lms_settle;
  logic          shift_coarse;   // the gear shift runs, not yet in its tail stages
  logic          gear_tail;
  logic [15:0]   acc_div;

  logic rail, fine_meas, gear_clear;   // port expressions as named nets
  assign rail       = rail_lo || rail_hi;
  assign gear_clear = (state == ST_RESET);
  assign fine_meas = (fine_ref != 10'd0);

  // STATUS[10]: TRACK gains in use; [14]: gear shift running; [19:16]: its stage; [15]: the
  // LMS slews; [24:20]: the LMS's mu shift in use
  logic trk_gains;
  assign trk_gains = pre_run ? gear : (gear && !shift_busy);
  assign status = {self_f, rl_late, mu_now, gear_k, lms_slew, shift_busy, cal_tmp, slope_ok, lms_hold, trk_gains, rail_hi,
                   rail_lo, cal_fail, band_fail, lost, lock, state};

  rufel_regs #(
      .G_MIN         (G_MIN),
      .G_MAX         (G_MAX),
      .CTRL_RST      (CTRL_RST),
      .FCW_RST       (FCW_RST),
      .BAND_RST      (BAND_RST),
      .PRESET_INT_RST(PRESET_INT_RST),
      .G_RST         (G_RST),
      .ACQ_BETA_RST  (ACQ_BETA_RST),
      .ACQ_ALPHA_RST (ACQ_ALPHA_RST),
      .TRK_BETA_RST  (TRK_BETA_RST),
      .TRK_ALPHA_RST (TRK_ALPHA_RST),
      .ACQ_CYCLES_RST(ACQ_CYCLES_RST),
      .LMS_CFG_RST   (LMS_CFG_RST),
      .LOCK_CFG_RST  (LOCK_CFG_RST),
      .SEQ_CFG_RST   (SEQ_CFG_RST),
      .FINE_REF_RST  (FINE_REF_RST),
      .KF_PRESET_RST (KF_PRESET_RST),
      .RELOCK_CFG_RST(RELOCK_CFG_RST),
      .PRESET_LAW_RST(PRESET_LAW_RST)
  ) u_regs (
      .clk       (clk_ref),
      .rst_n     (rst_ref_n),
      .addr      (addr),
      .wdata     (wdata),
      .wr        (wr),
      .rdata     (rdata),
      .ctrl      (ctrl),
      .fcw       (fcw),
      .band      (band),
      .preset_int(preset_int),
      .g         (g_reg),
      .acq_beta  (acq_beta),
      .acq_alpha (acq_alpha),
      .trk_beta  (trk_beta),
      .trk_alpha (trk_alpha),
      .acq_cycles(acq_cycles),
      .lms_cfg   (lms_cfg),
      .lock_cfg  (lock_cfg),
      .seq_cfg   (seq_cfg),
      .fine_ref  (fine_ref),
      .kf_pre    (kf_pre),
      .relock_cfg(relock_cfg),
      .preset_law(preset_law),
      .fcw_wr    (fcw_wr),
      .ev        ({ev_self, ev_late, ev_cal, ev_band, ev_loss, ev_lock}),
      .irq       (irq),
      .status    (status),
      .rb_bd     (bd),
      .rb_fn     (fn),
      .rb_int    (integ),
      .rb_g      (g_work),
      .rb_found  (found),
      .rb_count  (c_found),
      .rb_slope  (slope),
      .rb_kf     (kf),
      .rb_r      (bs_r)
  );

  // ---- clk_ref domain: sequencer ----
  rufel_seq #(
      .CTRL_RST      (CTRL_RST),
      .ACQ_CYCLES_RST(ACQ_CYCLES_RST)
  ) u_seq (
      .clk        (clk_ref),
      .rst_n      (rst_ref_n),
      .run        (ctrl[C_RUN]),
      .hold       (ctrl[C_HOLD]),
      .preset     (ctrl[C_PRESET]),
      .force_band (ctrl[C_FORCE_BAND]),
      .lms_en     (ctrl[C_LMS_EN]),
      .fcw        (fcw),
      .fcw_wr     (fcw_wr),
      .preset_int (preset_int),
      .acq_cycles (acq_cycles),
      .lms_cfg    (lms_cfg),
      .seq_cfg    (seq_cfg),
      .relock_cfg (relock_cfg),
      .law_ok     (law_ok),
      .c_found    (c_found),
      .bd         (bd),
      .integ      (integ),
      .g          (g_work),
      .pre_val    (pre_val),
      .pre_lo     (pre_lo),
      .pre_hi     (pre_hi),
      .dh_div_s   (dh_div_s),
      .law_load   (law_load),
      .self_load  (self_load),
      .nudge_up   (nudge_up),
      .nudge_dn   (nudge_dn),
      .rl_req     (rl_req),
      .dh_ref     (dh_ref),
      .b0         (b0),
      .i0         (i0),
      .fcw0       (fcw0),
      .srch_done  (srch_done),
      .srch_fail  (srch_fail),
      .slope_ok   (slope_ok),
      .go_cold    (go_cold),
      .go_relock  (go_relock),
      .srch_stop  (srch_stop),
      .use_reg    (use_reg),
      .park       (park),
      .quiet_ok   (quiet_ok),
      .loud_ok    (loud_ok),
      .ld_clear   (ld_clear),
      .ld_en      (ld_en),
      .rail       (rail),
      .state      (state),
      .gear       (gear),
      .pre_run    (pre_run),
      .shift_go   (shift_go),
      .shift_busy (shift_busy),
      .load       (load),
      .load_val   (load_val),
      .update     (update),
      .lms_clamp  (lms_clamp),
      .lms_slew   (lms_slew),
      .lms_used   (lms_used),
      .lms_wait   (lms_wait),
      .shift_coarse(shift_coarse),
      .lms_load   (lms_load),
      .lms_run    (lms_run),
      .lms_mean_en(lms_mean_en),
      .lms_settle (lms_settle),
      .fcw_eff    (fcw_eff),
      .dco_en     (dco_en),
      .bias_en    (bias_en),
      .lock       (lock),
      .lost       (lost),
      .band_fail  (band_fail),
      .cal_fail   (cal_fail),
      .lms_hold   (lms_hold),
      .cal_tmp    (cal_tmp),
      .ev_lock    (ev_lock),
      .ev_loss    (ev_loss),
      .ev_band    (ev_band),
      .ev_cal     (ev_cal),
      .rl_late    (rl_late),
      .self_f     (self_f),
      .ev_late    (ev_late),
      .ev_self    (ev_self)
  );

  // ---- relock arithmetic: the integrator preset and the first ratio (R18) ----
  assign law_ok = (preset_law[9:0] != 10'd0) && (preset_law[25:16] != 10'd0);
  assign kf_use = kf_ok ? kf : kf_pre;
  rufel_rlpre u_rlpre (
      .clk   (clk_ref),
      .rst_n (rst_ref_n),
      .kf    (kf_use),
      .b0    (b0),
      .i0    (i0),
      .fcw0  (fcw0),
      .b1    (bd),
      .fcw1  (fcw),
      .slope (slope),
      .rl_a  (relock_cfg[7:0]),
      .rl_b  (relock_cfg[15:8]),
      .inv_ok(inv_ok),
      .preset(pre_val),
      .lo    (pre_lo),
      .hi    (pre_hi),
      .x1    (x1)
  );

  // ---- the divider hold: set on clk_div after a div_r, released on clk_ref ----
  rufel_sync2 #(.NEG(1'b0)) u_dh_sync (
      .clk(clk_ref), .rst_n(rst_ref_n), .d(dh_div), .q(dh_div_s)
  );
  assign dh = dh_div && dh_ref;

  // ---- band search on the DCO counter ----
  rufel_jcnt u_jcnt (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .jc   (jc),
      .inc  (inc)
  );

  rufel_band #(.BAND_RST(BAND_RST)) u_band (
      .clk      (clk_ref),
      .rst_n    (rst_ref_n),
      .use_reg  (use_reg),
      .band     (band),
      .park     (park),
      .go_cold  (go_cold),
      .go_relock(go_relock),
      .stop     (srch_stop),
      .fcw      (fcw),
      .settle   (seq_cfg[11:8]),
      .inc      (inc),
      .fine_meas(fine_meas),
      .law_load (law_load),
      .law_c    (preset_law[9:0]),
      .law_slope(preset_law[25:16]),
      .self_load(self_load),
      .nudge_up (nudge_up),
      .nudge_dn (nudge_dn),
      .fine_on  (fine_on),
      .fine_code(fine_code),
      .kf       (kf),
      .kf_ok    (kf_ok),
      .bd       (bd),
      .fcnt_en  (fcnt_en),
      .busy     (srch_busy),
      .done     (srch_done),
      .fail     (srch_fail),
      .slope_ok (slope_ok),
      .found    (found),
      .c_found  (c_found),
      .slope    (slope)
  );

  // ---- gains per band (R6): TRACK gains times r = FINE_REF/kf, ACQUIRE's too but bounded;
  // kf from the last cold search, else FINE_CFG's KF_PRESET (a preset start) ----
  rufel_bscale #(
      .FINE_REF_RST(FINE_REF_RST),
      .KF_PRE_RST  (KF_PRESET_RST)
  ) u_bscale (
      .clk      (clk_ref),
      .rst_n    (rst_ref_n),
      .kf_ok    (kf_ok),
      .kf       (kf),
      .kf_pre   (kf_pre),
      .fine_ref (fine_ref),
      .trk_beta (trk_beta),
      .trk_alpha(trk_alpha),
      .acq_beta (acq_beta),
      .acq_alpha(acq_alpha),
      .beta_trk (beta_trk),
      .alpha_trk(alpha_trk),
      .beta_acq (beta_acq),
      .alpha_acq(alpha_acq),
      .r        (bs_r)
  );

  // ---- gear shift (cold start, relock) ----
  rufel_gear u_gear (
      .clk      (clk_ref),
      .rst_n    (rst_ref_n),
      .start    (shift_go),
      .clear    (gear_clear),
      .update   (update),
      .late     (late),
      .acq_beta (beta_acq),
      .acq_alpha(alpha_acq),
      .beta_trk (beta_trk),
      .trk_alpha(alpha_trk),
      .len      (seq_cfg[15:12]),
      .beta     (gear_beta),
      .alpha    (gear_alpha),
      .k        (gear_k),
      .tail     (gear_tail),
      .busy     (shift_busy)
  );

  assign shift_coarse = shift_busy && !gear_tail;

  // ---- divider slips in the phase capture (ACQUIRE, gear stage 0, after a cold start) ----
  logic [2:0] slip_dn, slip_up;
  logic       slip_en;
  assign slip_en = shift_busy && (gear_k == 4'd0) && !pre_run;
  rufel_slip u_slip (
      .clk   (clk_ref),
      .rst_n (rst_ref_n),
      .en    (slip_en),
      .update(update),
      .late  (late),
      .rail  (rail),
      .dn_g  (slip_dn),
      .up_g  (slip_up)
  );

  // ---- loop filter ----
  // the search's fine windows load their fine code (rufel_band), else the sequencer's value
  assign pi_load_val = fine_on ? {fine_code, 20'h0} : load_val;

  rufel_pi #(.INT_RST(INT_R)) u_pi (
      .clk     (clk_ref),
      .rst_n   (rst_ref_n),
      .load    (load),
      .load_val(pi_load_val),
      .update  (update),
      .late    (late),
      .beta    (pre_run ? (gear ? beta_trk : beta_acq) : gear_beta),
      .alpha   (pre_run ? (gear ? alpha_trk : alpha_acq) : gear_alpha),
      .fn      (fn),
      .integ   (integ),
      .rail_lo (rail_lo),
      .rail_hi (rail_hi)
  );

  // ---- lock detector ----
  rufel_lockdet u_lock (
      .clk     (clk_ref),
      .rst_n   (rst_ref_n),
      .clear   (ld_clear),
      .en      (ld_en),
      .late    (late),
      .rail    (rail),
      .q_s     (lock_cfg[5:0]),
      .q_t     (lock_cfg[21:16]),
      .l_s     (lock_cfg[13:8]),
      .l_t     (lock_cfg[29:24]),
      .n_lock  (seq_cfg[27:24]),
      .n_loss  (seq_cfg[31:28]),
      .quiet_ok(quiet_ok),
      .loud_ok (loud_ok),
      .verdict (ld_verdict)
  );

  // ---- DTC gain LMS ----
  rufel_lms #(
      .PAIR_LAT(PAIR_LAT),
      .G_MIN   (G_MIN),
      .G_MAX   (G_MAX),
      .G_RST   (G_R)
  ) u_lms (
      .clk     (clk_ref),
      .rst_n   (rst_ref_n),
      .acc_div (acc_div),
      .late    (late),
      .load    (lms_load),
      .g_load  (g_reg),
      .run     (lms_run),
      .mean_en (lms_mean_en),
      .slew_wait(lms_wait),
      .settle  (lms_settle),
      .mu0_sh  (lms_cfg[4:0]),
      .len_sh  (lms_cfg[7:5]),
      .muf_sh  (lms_cfg[12:8]),
      .mean_sh (lms_cfg[19:16]),
      .g       (g_work),
      .at_clamp(lms_clamp),
      .mu_now  (mu_now),
      .slew    (lms_slew),
      .used    (lms_used)
  );

  // ---- clk_ref -> clk_div: FCW and g through the handshake ----
  localparam int HW = 21 + GW;
  logic          hs_req, hs_ack;
  logic [HW-1:0] hs_src_q, hs_dst_q;

  rufel_hs_src #(.W(HW), .RST_VAL({FCW_R, G_R})) u_hs_src (
      .clk      (clk_ref),
      .rst_n    (rst_ref_n),
      .d        ({fcw_eff, g_work}),
      .ack_async(hs_ack),
      .req      (hs_req),
      .q        (hs_src_q)
  );

  rufel_hs_dst #(.NEG(1'b1), .W(HW), .RST_VAL({FCW_R, G_R})) u_hs_dst (
      .clk      (clk_div),
      .rst_n    (rst_div_n),
      .req_async(hs_req),
      .d_async  (hs_src_q),
      .ack      (hs_ack),
      .q        (hs_dst_q)
  );

  // ---- clk_div domain: MASH-1, ratio, DTC code ----
  rufel_divctl #(
      .RATIO_LAT(RATIO_LAT),
      .CODE_LAT (CODE_LAT),
      .RATIO_RST(FCW_INT_R)
  ) u_div (
      .clk_div(clk_div),
      .rst_n  (rst_div_n),
      .fcw    (hs_dst_q[HW-1:GW]),
      .g      (hs_dst_q[GW-1:0]),
      .slip_dn(slip_dn),
      .slip_up(slip_up),
      .rl_req (rl_req),
      .x1     (x1),
      .dh_div (dh_div),
      .ratio  (ratio),
      .s      (s),
      .df     (df),
      .acc_out(acc_div)
  );

endmodule
