// RUFEL sequencer (clk_ref domain, rising edge): the states of the start-up, the gears, the
// relock and the lock flags. The contract (what to write, the states, their lengths in
// reference cycles, the status bits) is the header of rufel_pkg; this header says how.
//
// Per state (s = state, run = CTRL.run; run = 0 returns to RESET from any state):
//   RESET       integrator follows PRESET_INT (mid-scale 128.0 if run without preset), g
//               follows G, bd follows BAND. With run: preset -> ACQUIRE (TRACK if
//               ACQ_CYCLES = 0), as version 1; no preset -> BIAS (the cold start).
//   BIAS        integrator held at 128.0, bd = BAND_FIRST (park); after SEQ_CFG[7:0]
//               cycles -> BAND_SEARCH (go_cold to rufel_band), or ACQUIRE with force_band.
//   BAND_SEARCH integrator held at 128.0; rufel_band's done -> ACQUIRE, fail -> FAILED.
//   ACQUIRE     PI updates, ACQUIRE gains. Length ACQ_CYCLES, or SEQ_CFG[23:16] after a
//               relock or the move off the calibration fraction (reacq). Then CALIBRATE
//               (cold start with lms_en, first ACQUIRE) or TRACK. On the cold start's
//               entry the calibration fraction is chosen if the FCW is within 1/16 of an
//               integer and lms_en (cal_tmp: fcw_eff = integer part + 1/8, or + 7/8 above
//               one half).
//   CALIBRATE   PI (the gear shift's gains, TRACK gains once it ends), LMS from its slew
//               stage (mu gear: rufel_lms); after LMS_CFG[31:20] updates taken (lms_used:
//               the LMS's balance gate refuses updates while the loop's phase sits off), or
//               1.5 times as many cycles at most: cal_tmp -> fcw_eff back to the FCW,
//               reacq ACQUIRE; else TRACK.
//   TRACK       PI (as CALIBRATE); LMS on (its mu gear goes on from CALIBRATE, down to
//               LMS_CFG[12:8]); quiet_ok -> LOCKED once the gear shift has ended
//               (shift_busy = 0) and the LMS no longer slews (lms_slew = 0; not looked at
//               when the LMS is off or held).
//   LOCKED      lock = 1; loud_ok or an integrator rail -> LOST. lms_settle pulses as the
//               lock flag rises: the LMS no longer returns to its slew (rufel_lms).
//   LOST        lost = 1; LMS held; quiet_ok -> LOCKED.
//   RELOCK      integrator held at 128.0; rufel_band's done -> ALIGN, fail -> FAILED.
//   ALIGN       (review R18) the integrator preset from the locked point and the band law
//               (rufel_rlpre); a preset the band's fine range can't hold moves the band one
//               step towards it (once) and is taken again; then the realignment: rl_req up
//               until the divider's hold (dh_div, synchronised) is seen, released (dh_ref
//               low) on the next edge, at least two reference cycles (16 DCO periods at
//               4 GHz) after the hold; three edges later reacq ACQUIRE. A hold not seen
//               within 32 edges is given up (ACQUIRE all the same).
//   FAILED      band_fail or cal_fail; PI (as CALIBRATE), LMS stopped; an FCW write -> BIAS.
// An FCW write in TRACK, LOCKED or LOST after the first lock of a cold start, or of a preset
// start given the band law (law_ok): RELOCK (go_relock) if the law is known, reacq ACQUIRE
// with the integrator kept if force_band; a write before the first lock of a cold start
// restarts it (BIAS); a write during a relock (RELOCK .. its ACQUIRE and CALIBRATE) is held
// pending and acted on when TRACK is reached; after a preset start without the law no state
// change (the FCW moves as in version 1).
// Rails (R24, R25, R26): an update with the integrator at a rail, or with a rail within the
// last 16 updates, counts into rail_run (PI updates in a row at a rail). rail_run reaching RAIL_N in ACQUIRE, CALIBRATE or TRACK falls
// back to the full search (BIAS; a second fallback since the FCW write: FAILED with
// band_fail). LOST held for RAIL_N updates (a drift past the fine range rails the integrator
// and the lock detector flags loss; once the phase slips, the decisions alternate and the
// rail comes and goes) starts a relock from the current band (self_load, then go_relock).
// Either sets self (STATUS) and its event. A relock (written or self-started) or a fallback
// starts the budget timer; no LOCKED within RL_BUDGET*4 cycles sets rl_late and its event.
// No LMS update while a rail was seen within the last 16 updates; the calibration fraction
// lies on the side of the channel that the band's fine range holds (the band's fine-128
// count against the target: above it the channel sits above fine 128, and a faster fraction
// moves it back to the middle); CALIBRATE ends in cal_fail if g moved by more than 1/64
// over its last quarter (g has not settled).
// Gears: gear (0 ACQUIRE, 1 the rest) selects the PI gains after a preset start, as in
// version 1. After a cold start the gains come from rufel_gear, which shift_go restarts: a
// pulse with the edge that enters ACQUIRE (from BIAS, BAND_SEARCH, RELOCK, CALIBRATE, TRACK,
// LOCKED or LOST, or ACQUIRE's own restart off the calibration fraction); the shift runs on
// through CALIBRATE and TRACK until it ends.
// g at a clamp (LMS at_clamp) in CALIBRATE, TRACK or LOCKED -> FAILED with cal_fail; so does
// the end of CALIBRATE with the LMS still in its slew stage (lms_slew: g still moving one
// way). lms_wait holds the LMS's slew test off while the gear shift runs before its tail
// stages (shift_coarse), in CALIBRATE for its first half at most.
// hold freezes the PI, the ACQUIRE and CALIBRATE counters and the LMS; not the band search,
// nor the lock detector, which sees every decision in CALIBRATE, TRACK, LOCKED and LOST and
// is cleared in every other state (its first verdict comes 64 decisions after ACQUIRE).
// Started at reset: with run in CTRL_RST the reset state is where the start would go
// (preset: ACQUIRE, or TRACK if ACQ_CYCLES_RST = 0; else BIAS), so the first rising edge
// after reset is already the first cycle of that state (rufel_logic's header).
`timescale 1ns / 1ps

module rufel_seq
  import rufel_pkg::*;
#(
    parameter logic [5:0]  CTRL_RST       = RST_CTRL,        // register reset values
    parameter logic [15:0] ACQ_CYCLES_RST = RST_ACQ_CYCLES
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,
    input  logic          hold,
    input  logic          preset,
    input  logic          force_band,
    input  logic          lms_en,
    input  logic [20:0]   fcw,
    input  logic          fcw_wr,      // FCW was written on the last edge
    input  logic [IW-1:0] preset_int,
    input  logic [15:0]   acq_cycles,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]   lms_cfg,     // field used here: [31:20]
    input  logic [31:0]   seq_cfg,     // fields used here: [7:0], [23:16]
    input  logic [31:0]   relock_cfg,  // fields used here: [23:16] RAIL_N, [31:24] RL_BUDGET
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic          law_ok,      // PRESET_LAW given: a preset start arms the relock
    input  logic [9:0]    c_found,     // the found band's fine-128 count (calibration side)
    input  logic [5:0]    bd,          // the band in use (the locked point)
    input  logic [IW-1:0] integ,       // the integrator (the locked point)
    input  logic [GW-1:0] g,           // g in use (CALIBRATE's settle check)
    input  logic [IW-1:0] pre_val,     // rufel_rlpre: the preset for the band taken
    input  logic          pre_lo,      // ... below the band's fine range
    input  logic          pre_hi,      // ... above it
    input  logic          dh_div_s,    // the divider's hold, synchronised
    output logic          law_load,
    output logic          self_load,
    output logic          nudge_up,
    output logic          nudge_dn,
    output logic          rl_req,
    output logic          dh_ref,
    output logic [5:0]    b0,          // the locked point, for rufel_rlpre
    output logic [IW-1:0] i0,
    output logic [20:0]   fcw0,
    // band search
    input  logic          srch_done,
    input  logic          srch_fail,
    input  logic          slope_ok,
    output logic          go_cold,
    output logic          go_relock,
    output logic          srch_stop,
    output logic          use_reg,
    output logic          park,
    // lock detector
    input  logic          quiet_ok,
    input  logic          loud_ok,
    output logic          ld_clear,
    output logic          ld_en,
    // PI
    input  logic          rail,        // the integrator clipped on its last update
    output logic [3:0]    state,
    output logic          gear,        // 0 ACQUIRE gains, 1 TRACK gains (preset start)
    output logic          pre_run,     // the loop runs from a preset start (version 1 gears)
    output logic          shift_go,    // restart the gear shift (rufel_gear)
    input  logic          shift_busy,  // the gear shift has not ended
    output logic          load,        // load the integrator with load_val this cycle
    output logic [IW-1:0] load_val,
    output logic          update,      // one PI update this cycle
    // LMS
    input  logic          lms_clamp,
    input  logic          lms_slew,    // the LMS gear's slew stage (g far from right)
    input  logic          lms_used,    // the LMS took an update this edge (rufel_lms)
    output logic          lms_wait,    // the LMS's slew blocks wait (the gear shift runs)
    input  logic          shift_coarse, // the gear shift runs, not yet in its tail stages
    output logic          lms_load,
    output logic          lms_run,
    output logic          lms_mean_en,
    output logic          lms_settle,  // the lock flag rises: the LMS no longer re-slews
    // FCW to the clk_div domain
    output logic [20:0]   fcw_eff,
    // enables and status
    output logic          dco_en,
    output logic          bias_en,
    output logic          lock,
    output logic          lost,
    output logic          band_fail,
    output logic          cal_fail,
    output logic          lms_hold,    // FCW within 1/256 of an integer: LMS held (R5)
    output logic          cal_tmp,     // the calibration fraction is in use (C3)
    output logic          ev_lock,
    output logic          ev_loss,
    output logic          ev_band,
    output logic          ev_cal,
    output logic          rl_late,     // a relock or fallback missed its budget
    output logic          self_f,      // a fallback or self-started relock since the write
    output logic          ev_late,
    output logic          ev_self
);

  localparam bit PRE_R = CTRL_RST[C_RUN] && CTRL_RST[C_PRESET];
  localparam logic [3:0] ST_RST = !CTRL_RST[C_RUN]        ? ST_RESET
                                : !CTRL_RST[C_PRESET]     ? ST_BIAS
                                : (ACQ_CYCLES_RST == 16'h0) ? ST_TRACK : ST_ACQUIRE;

  logic [15:0] cnt;
  logic [15:0] ccnt;    // CALIBRATE: updates the LMS took (cnt counts the cycles)
  logic        pre;     // started by a preset start
  logic        cold;    // started by a cold start (relock armed)
  logic        reacq;   // the ACQUIRE in progress is a re-acquisition
  logic        lk1;     // locked at least once since the start (a write relocks)
  logic        cal_up;  // the calibration fraction is above the channel's integer
  logic [7:0]  rail_run;    // PI updates in a row at a rail
  logic [7:0]  lost_run;    // PI updates in LOST
  logic [3:0]  rail_cool;   // updates since the last rail, up to 15 (the LMS waits)
  logic        fb1;         // fallen back once since the FCW write
  logic        rl_on;       // the budget timer runs
  logic [9:0]  rl_t;        // its count
  logic        self_pend;   // go_relock on the next edge (after self_load)
  logic [GW-1:0] g_q;       // g at three quarters of CALIBRATE
  logic        g_snap;
  logic [2:0]  a_step;      // ALIGN's step
  logic [5:0]  a_cnt;       // edges in the step
  logic        nudged;
  logic        g_moved;
  logic [GW:0] g_d;
  assign g_d     = (g >= g_q) ? {1'b0, g - g_q} : {1'b0, g_q - g};
  assign g_moved = g_snap && (g_d > 17'd256);
  // ALIGN's band check: the preset off the band's fine range moves the band once
  logic a_eval;
  assign a_eval   = (state == ST_ALIGN) && (a_step == 3'd0) && (a_cnt == 6'd3);
  assign nudge_up = a_eval && !nudged && pre_lo;
  assign nudge_dn = a_eval && !nudged && pre_hi && !pre_lo;

  // ---- state classes ----
  logic s_loop;         // the PI runs
  logic s_trackish;     // TRACK gains
  logic s_judge;        // the lock detector counts
  assign s_loop     = (state == ST_ACQUIRE) || (state == ST_CALIBRATE) || (state == ST_TRACK)
                   || (state == ST_LOCKED) || (state == ST_LOST) || (state == ST_FAILED);
  assign s_trackish = s_loop && (state != ST_ACQUIRE);
  assign s_judge    = (state == ST_CALIBRATE) || (state == ST_TRACK) || (state == ST_LOCKED)
                   || (state == ST_LOST);

  assign gear     = s_trackish;
  assign pre_run  = pre;
  assign update   = s_loop && run && !hold;
  assign load     = (state == ST_RESET) || (state == ST_BIAS) || (state == ST_BAND_SEARCH)
                 || (state == ST_RELOCK) || (state == ST_ALIGN);
  assign load_val = ((state == ST_RESET) && !(run && !preset)) ? preset_int
                  : (state == ST_ALIGN) ? pre_val : MID_INT;

  // ---- FCW: the calibration fraction, the 1/256 hold ----
  // the calibration fraction: n + 1/8 (cal_up) or n - 1/8, n the integer nearest the FCW;
  // up where the band's fine-128 count is at or above the target (the channel sits above
  // fine 128: a faster fraction moves it towards the middle), else down; never outside the
  // integer parts 16..24
  logic near16;
  logic [4:0] n_int;
  logic       up_side;
  assign near16  = (fcw[15:12] == 4'h0) || (fcw[15:12] == 4'hF);
  assign n_int   = fcw[20:16] + {4'h0, fcw[15]};
  assign up_side = (n_int < 5'd17)
                || (({c_found, 16'h0} >= {1'b0, fcw, 4'h0}) && (n_int <= FCW_INT_MAX));
  assign fcw_eff = !cal_tmp ? fcw
                 : cal_up   ? {n_int, 16'h2000}
                 :            {n_int - 5'd1, 16'hE000};
  assign lms_hold = (fcw_eff[15:8] == 8'h00) || (fcw_eff[15:8] == 8'hFF);

  // ---- LMS ----
  assign lms_load    = (state == ST_RESET) || (state == ST_BIAS) || !lms_en;
  assign lms_mean_en = (state == ST_CALIBRATE) || (state == ST_TRACK) || (state == ST_LOCKED);
  assign lms_run     = lms_en && run && !hold && !lms_hold && lms_mean_en
                    && (rail_cool == 4'hF) && !rail;
  // the lock flag waits while the LMS slews (g far from the right g, or on its way to a
  // clamp), unless the LMS is held or off
  logic lms_busy;
  assign lms_busy    = lms_en && lms_slew && !lms_hold;

  // ---- lock detector ----
  assign ld_clear = !s_judge;
  assign ld_en    = s_judge && run;

  // ---- band search ----
  logic [15:0] bias_len, reacq_len, cal_len, acq_len;
  assign bias_len  = {8'h00, seq_cfg[7:0]};
  assign reacq_len = {8'h00, seq_cfg[23:16]};
  assign cal_len   = {4'h0, lms_cfg[31:20]};
  assign acq_len   = reacq ? reacq_len : acq_cycles;
  // CALIBRATE ends after cal_len updates taken, or after 1.5*cal_len cycles (the balance
  // gate of rufel_lms may refuse updates while the loop's phase is off)
  logic cal_last;
  assign cal_last = (ccnt + {15'h0, lms_used} >= cal_len)
                 || (cnt + 16'h1 >= cal_len + (cal_len >> 1));
  // the slew waits while the gear shift runs before its tail stages, in CALIBRATE for its
  // first half at most
  assign lms_wait    = shift_coarse && !((state == ST_CALIBRATE) && (cnt >= (cal_len >> 1)));

  logic bias_last, relock_req, armed, restart, rail_full, late_now;
  logic [7:0] rail_n;
  assign rail_n     = (relock_cfg[23:16] == 8'h0) ? 8'hFF : relock_cfg[23:16];
  assign rail_full  = rail && (rail_run + 8'h1 >= rail_n) && armed;
  logic lost_full;
  assign lost_full  = (state == ST_LOST) && (lost_run + 8'h1 >= rail_n) && armed;
  assign late_now   = rl_on && (rl_t >= {relock_cfg[31:24], 2'b00});
  assign bias_last  = (state == ST_BIAS) && (cnt + 16'h1 >= bias_len);
  // the relock is armed after a cold start, or a preset start given the band law, once the
  // loop has locked; an FCW write is honoured at once in TRACK, LOCKED or LOST, held pending
  // through a relock (RELOCK .. its ACQUIRE and CALIBRATE) until TRACK; before the first
  // lock of a cold start it restarts the cold start
  logic relock_pend;
  assign armed      = cold || (pre && law_ok);
  assign relock_req = (fcw_wr || relock_pend) && armed && lk1
                   && ((state == ST_TRACK) || (state == ST_LOCKED) || (state == ST_LOST));
  assign restart    = fcw_wr && cold && !lk1
                   && ((state == ST_BAND_SEARCH) || (state == ST_ACQUIRE)
                    || (state == ST_CALIBRATE) || (state == ST_TRACK) || (state == ST_LOST));
  assign go_cold    = run && bias_last && !force_band;
  assign go_relock  = run && ((relock_req && !force_band && slope_ok) || self_pend);
  assign srch_stop  = !run;
  // bd: the register's band while stopped, after a preset start and with force_band; the
  // first trial band from the edge that starts a cold start and through BIAS
  assign use_reg    = force_band || ((state == ST_RESET) ? !(run && !preset) : pre);
  assign park       = (state == ST_BIAS) || ((state == ST_RESET) && run && !preset);

  // ---- next state ----
  logic [3:0]  n_state;
  logic [15:0] n_cnt;
  logic        n_reacq, n_cal_tmp, n_fb, n_fc;
  logic        clamp_now;
  assign clamp_now = lms_clamp && lms_en
                  && ((state == ST_CALIBRATE) || (state == ST_TRACK) || (state == ST_LOCKED));
  logic        back;    // ACQUIRE, CALIBRATE or TRACK back to BIAS (below)
  assign back = (restart || (rail_full && !hold))
             && ((state == ST_ACQUIRE)
              || ((state == ST_CALIBRATE) && !clamp_now)
              || ((state == ST_TRACK) && !clamp_now && !relock_req));

  always_comb begin
    n_state   = state;
    n_cnt     = cnt;
    n_reacq   = reacq;
    n_cal_tmp = cal_tmp;
    n_fb      = band_fail;
    n_fc      = cal_fail;
    if (!run) begin
      n_state   = ST_RESET;
      n_cnt     = 16'h0;
      n_reacq   = 1'b0;
      n_cal_tmp = 1'b0;
      n_fb      = 1'b0;
      n_fc      = 1'b0;
    end else begin
      case (state)
        ST_RESET: begin
          n_cnt = 16'h0;
          if (preset) n_state = (acq_cycles == 16'h0) ? ST_TRACK : ST_ACQUIRE;
          else        n_state = ST_BIAS;
        end
        ST_BIAS: begin
          n_cnt = cnt + 16'h1;
          if (bias_last) begin
            n_cnt = 16'h0;
            if (force_band) begin
              n_state   = ST_ACQUIRE;
              n_reacq   = 1'b0;
              n_cal_tmp = lms_en && near16;
            end else begin
              n_state = ST_BAND_SEARCH;
            end
          end
        end
        ST_BAND_SEARCH: begin
          if (srch_fail) begin
            n_state = ST_FAILED;
            n_fb    = 1'b1;
          end else if (srch_done) begin
            n_state   = ST_ACQUIRE;
            n_cnt     = 16'h0;
            n_reacq   = 1'b0;
            n_cal_tmp = lms_en && near16;
          end
        end
        ST_ACQUIRE: begin
          if (!hold) begin
            n_cnt = cnt + 16'h1;
            if (cnt + 16'h1 >= acq_len) begin
              n_cnt = 16'h0;
              if (cold && !reacq && lms_en && (cal_len != 16'h0)) n_state = ST_CALIBRATE;
              else if (cold && !reacq && cal_tmp) begin
                // no CALIBRATE: leave the calibration fraction at once
                n_cal_tmp = 1'b0;
                n_reacq   = 1'b1;
              end else n_state = ST_TRACK;
            end
          end
        end
        ST_CALIBRATE: begin
          if (clamp_now) begin
            n_state = ST_FAILED;
            n_fc    = 1'b1;
          end else if (!hold) begin
            n_cnt = cnt + 16'h1;
            if (cal_last) begin
              n_cnt = 16'h0;
              if (lms_busy || g_moved) begin
                // the LMS still slews: no right g within the clamps was found
                n_state = ST_FAILED;
                n_fc    = 1'b1;
              end else if (cal_tmp) begin
                n_cal_tmp = 1'b0;
                n_reacq   = 1'b1;
                n_state   = ST_ACQUIRE;
              end else n_state = ST_TRACK;
            end
          end
        end
        ST_TRACK, ST_LOCKED, ST_LOST: begin
          if (clamp_now) begin
            n_state = ST_FAILED;
            n_fc    = 1'b1;
          end else if (relock_req && (force_band || slope_ok)) begin
            n_cnt   = 16'h0;
            n_reacq = 1'b1;
            n_state = force_band ? ST_ACQUIRE : ST_RELOCK;
          end else if (lost_full && update && slope_ok && !force_band) begin
            n_cnt   = 16'h0;
            n_reacq = 1'b1;
            n_state = ST_RELOCK;
          end else if (state == ST_LOCKED) begin
            if (loud_ok || rail) n_state = ST_LOST;
          end else if (quiet_ok && !shift_busy && !lms_busy) begin
            n_state = ST_LOCKED;
          end
        end
        ST_RELOCK: begin
          if (srch_fail) begin
            n_state = ST_FAILED;
            n_fb    = 1'b1;
          end else if (srch_done) begin
            n_state = ST_ALIGN;
            n_cnt   = 16'h0;
            n_reacq = 1'b1;
          end
        end
        ST_ALIGN: begin
          // a_step 0: the preset settles (three edges; the band moved once if the preset is
          // off its range, three edges more), 2: rl_req until the hold is seen, 3: released;
          // ACQUIRE's first update three edges after the release
          if ((a_step == 3'd3) && (a_cnt >= 6'd1)) begin
            n_state = ST_ACQUIRE;
            n_cnt   = 16'h0;
            n_reacq = 1'b1;
          end
        end
        ST_FAILED: begin
          if (fcw_wr) begin
            n_state = ST_BIAS;
            n_cnt   = 16'h0;
            n_fb    = 1'b0;
            n_fc    = 1'b0;
          end
        end
        default: n_state = ST_RESET;
      endcase
      // back to BIAS from ACQUIRE, CALIBRATE or TRACK (not over a clamp's cal_fail or a
      // relock): an FCW write before the first lock restarts the cold start; a rail held
      // RAIL_N updates falls back to the full search, a second time to FAILED (band_fail)
      if (back) begin
        n_state   = (rail_full && !restart && fb1) ? ST_FAILED : ST_BIAS;
        n_fb      = rail_full && !restart && fb1;
        n_cnt     = 16'h0;
        n_reacq   = 1'b0;
        n_cal_tmp = 1'b0;
      end
    end
  end

  assign law_load  = (state == ST_RESET) && run && preset && law_ok;
  assign self_load = (state == ST_LOST) && (n_state == ST_RELOCK) && !relock_req;

  // the lock flag rises (a pulse): from then on the LMS's gear goes on down to its last mu
  // but no longer returns to the slew (rufel_lms)
  assign lms_settle = ((n_state == ST_LOCKED) && (state != ST_LOCKED));

  // the gear shift restarts on every ACQUIRE of a cold start (not from RESET: the preset
  // start's ACQUIRE keeps the version 1 gears)
  assign shift_go = run && (n_state == ST_ACQUIRE) && (state != ST_RESET)
                 && ((state != ST_ACQUIRE) || (n_reacq && !reacq));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= ST_RST;
      cnt       <= 16'h0;
      ccnt      <= 16'h0;
      pre       <= PRE_R;
      cold      <= CTRL_RST[C_RUN] && !CTRL_RST[C_PRESET];
      relock_pend <= 1'b0;
      reacq     <= 1'b0;
      cal_tmp   <= 1'b0;
      band_fail <= 1'b0;
      cal_fail  <= 1'b0;
      lock      <= 1'b0;
      lost      <= 1'b0;
      ev_lock   <= 1'b0;
      ev_loss   <= 1'b0;
      ev_band   <= 1'b0;
      ev_cal    <= 1'b0;
      dco_en    <= 1'b0;
      bias_en   <= 1'b0;
      lk1       <= 1'b0;
      cal_up    <= 1'b1;
      rail_run  <= '0;
      lost_run  <= '0;
      rail_cool <= 4'hF;
      fb1       <= 1'b0;
      rl_on     <= 1'b0;
      rl_t      <= '0;
      rl_late   <= 1'b0;
      self_f    <= 1'b0;
      ev_late   <= 1'b0;
      ev_self   <= 1'b0;
      self_pend <= 1'b0;
      g_q       <= '0;
      g_snap    <= 1'b0;
      a_step    <= '0;
      a_cnt     <= '0;
      nudged    <= 1'b0;
      rl_req    <= 1'b0;
      dh_ref    <= 1'b1;
      b0        <= BAND_FIRST;
      i0        <= MID_INT;
      fcw0      <= RST_FCW;
    end else begin
      state     <= n_state;
      cnt       <= n_cnt;
      ccnt      <= ((state == ST_CALIBRATE) && (n_state == ST_CALIBRATE))
                   ? ccnt + {15'h0, lms_used} : 16'h0;
      reacq     <= n_reacq;
      cal_tmp   <= n_cal_tmp;
      band_fail <= n_fb;
      cal_fail  <= n_fc;
      lock      <= (n_state == ST_LOCKED);
      lost      <= (n_state == ST_LOST);
      ev_lock   <= (n_state == ST_LOCKED) && (state != ST_LOCKED);
      ev_loss   <= (n_state == ST_LOST) && (state == ST_LOCKED);
      ev_band   <= n_fb && !band_fail;
      ev_cal    <= n_fc && !cal_fail;
      dco_en    <= run;
      bias_en   <= run;
      if (state == ST_RESET) begin
        pre  <= run && preset;
        cold <= run && !preset;
      end
      // ---- relock, rails, budget (review R18, R24, R25, R26) ----
      begin
        logic fb_now, self_now, rl_start, to_bias;
        fb_now   = (n_state == ST_BIAS) && rail_full
                && ((state == ST_ACQUIRE) || (state == ST_CALIBRATE) || (state == ST_TRACK));
        self_now = self_load;
        rl_start = ((n_state == ST_RELOCK) && (state != ST_RELOCK)) || fb_now;
        to_bias  = (n_state == ST_BIAS) && (state != ST_BIAS);
        // a relock or fallback leaves the preset start's version 1 gears for the cold start's
        if (rl_start) begin
          pre  <= 1'b0;
          cold <= 1'b1;
        end
        if (!run || to_bias) lk1 <= 1'b0;
        else if (n_state == ST_LOCKED) lk1 <= 1'b1;
        // the locked point (b0, i0, fcw0): the last LOCKED edge before an FCW write, or where a
        // relock by itself starts
        if (self_now || ((state == ST_LOCKED) && !fcw_wr)) begin
          b0   <= bd;
          i0   <= integ;
          fcw0 <= fcw;
        end
        self_pend <= self_now;
        // the calibration side, taken as the cold start's ACQUIRE begins
        if (n_cal_tmp && !cal_tmp) cal_up <= up_side;
        // rails
        if (!s_loop || !run) begin
          rail_run  <= '0;
          rail_cool <= 4'hF;
        end else if (update) begin
          // at a rail: clipped on this update or within the last 16 (a slipping phase
          // brings the integrator off the rail and back)
          rail_run  <= (rail || (rail_cool != 4'hF))
                       ? ((rail_run == 8'hFF) ? rail_run : rail_run + 8'h1) : 8'h0;
          rail_cool <= rail ? 4'h0 : ((rail_cool == 4'hF) ? rail_cool : rail_cool + 4'h1);
        end
        if (state != ST_LOST) lost_run <= '0;
        else if (update && (lost_run != 8'hFF)) lost_run <= lost_run + 8'h1;
        if (!run || fcw_wr || (n_state == ST_LOCKED)) fb1 <= 1'b0;
        else if (fb_now) fb1 <= 1'b1;
        // budget timer and flags
        if (!run || (n_state == ST_LOCKED) || (n_state == ST_FAILED)) begin
          rl_on <= 1'b0;
          rl_t  <= '0;
        end else if (rl_start) begin
          rl_on <= 1'b1;
          rl_t  <= '0;
        end else if (rl_on && (rl_t != 10'h3FF)) rl_t <= rl_t + 10'h1;
        ev_late <= late_now && !rl_late;
        if (!run || fcw_wr) rl_late <= 1'b0;
        else if (late_now) rl_late <= 1'b1;
        ev_self <= (fb_now || self_now) && !self_f;
        if (!run || fcw_wr) self_f <= 1'b0;
        else if (fb_now || self_now) self_f <= 1'b1;
        // CALIBRATE's settle check: g at three quarters of it
        if (state != ST_CALIBRATE) g_snap <= 1'b0;
        else if (!g_snap && ((ccnt >= cal_len - (cal_len >> 2)) || (cnt >= cal_len + (cal_len >> 3)))) begin
          g_snap <= 1'b1;
          g_q    <= g;
        end
        // ALIGN
        if ((n_state == ST_ALIGN) && (state != ST_ALIGN)) begin
          a_step <= 3'd0;
          a_cnt  <= 6'd0;
          nudged <= 1'b0;
        end else if (state == ST_ALIGN) begin
          case (a_step)
            3'd0: begin
              a_cnt <= a_cnt + 6'd1;
              if (a_eval) begin
                if (!nudged && (pre_lo || pre_hi)) begin
                  nudged <= 1'b1;
                  a_cnt  <= 6'd0;
                end else begin
                  a_step <= 3'd2;
                  a_cnt  <= 6'd0;
                  rl_req <= 1'b1;
                end
              end
            end
            3'd2: begin
              a_cnt <= a_cnt + 6'd1;
              if (dh_div_s || (a_cnt == 6'd31)) begin
                rl_req <= 1'b0;
                a_step <= 3'd3;
                a_cnt  <= 6'd0;
              end
            end
            default: a_cnt <= a_cnt + 6'd1;
          endcase
        end else begin
          rl_req <= 1'b0;
        end
        // the hold's clk_ref half: low from the edge that sees the hold (the release: at
        // least two reference cycles after the hold rose, through the synchroniser) while
        // the hold lasts; a hold seen outside the request is let go the same way
        dh_ref <= !dh_div_s;
      end
      // pending relock: a write during a relock, acted on when TRACK is reached
      if (!run || relock_req || restart || n_state == ST_FAILED || state == ST_FAILED
          || n_state == ST_BIAS)
        relock_pend <= 1'b0;
      else if (fcw_wr && armed && lk1 && !relock_req)
        relock_pend <= 1'b1;
    end
  end

endmodule
