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
//   RELOCK      integrator held at 128.0; rufel_band's done -> reacq ACQUIRE, fail -> FAILED.
//   FAILED      band_fail or cal_fail; PI (as CALIBRATE), LMS stopped; an FCW write -> BIAS.
// An FCW write in TRACK, LOCKED or LOST after a cold start: RELOCK (go_relock) if the search
// measured a slope, reacq ACQUIRE with the integrator kept if force_band; a write in the
// other running states of a cold start (BIAS .. CALIBRATE, RELOCK and its ACQUIRE) is held
// pending and acted on when TRACK is reached; after a preset start no state change (the FCW
// moves as in version 1).
// Gears: gear (0 ACQUIRE, 1 the rest) selects the PI gains after a preset start, as in
// version 1. After a cold start the gains come from rufel_gear, which shift_go restarts: a
// pulse with the edge that enters ACQUIRE (from BIAS, BAND_SEARCH, RELOCK, CALIBRATE, TRACK,
// LOCKED or LOST, or ACQUIRE's own restart off the calibration fraction); the shift runs on
// through CALIBRATE and TRACK until it ends.
// g at a clamp (LMS at_clamp) in CALIBRATE, TRACK or LOCKED -> FAILED with cal_fail; so does
// the end of CALIBRATE with the LMS still in its slew stage (lms_slew: g still moving one
// way). lms_wait holds the LMS's slew test off while the gear shift's proportional step is
// above the TRACK value (shift_coarse), in CALIBRATE for its first half at most.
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
    /* verilator lint_on UNUSEDSIGNAL */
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
    input  logic          shift_coarse, // the gear shift runs, beta above the TRACK value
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
    output logic          ev_cal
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
                 || (state == ST_RELOCK);
  assign load_val = ((state == ST_RESET) && !(run && !preset)) ? preset_int : MID_INT;

  // ---- FCW: the calibration fraction, the 1/256 hold ----
  logic near16;
  assign near16  = (fcw[15:12] == 4'h0) || (fcw[15:12] == 4'hF);
  assign fcw_eff = cal_tmp ? {fcw[20:16], fcw[15] ? 16'hE000 : 16'h2000} : fcw;
  assign lms_hold = (fcw_eff[15:8] == 8'h00) || (fcw_eff[15:8] == 8'hFF);

  // ---- LMS ----
  assign lms_load    = (state == ST_RESET) || (state == ST_BIAS) || !lms_en;
  assign lms_mean_en = (state == ST_CALIBRATE) || (state == ST_TRACK) || (state == ST_LOCKED);
  assign lms_run     = lms_en && run && !hold && !lms_hold && lms_mean_en;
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
  // the slew waits while the gear shift's proportional step is above the TRACK value, in
  // CALIBRATE for its first half at most
  assign lms_wait    = shift_coarse && !((state == ST_CALIBRATE) && (cnt >= (cal_len >> 1)));

  logic bias_last, relock_req;
  assign bias_last  = (state == ST_BIAS) && (cnt + 16'h1 >= bias_len);
  // an FCW write after a cold start is honoured: at once in TRACK, LOCKED or LOST, else
  // (BIAS .. CALIBRATE, RELOCK) held pending until TRACK is reached
  logic relock_pend;
  assign relock_req = (fcw_wr || relock_pend) && cold
                   && ((state == ST_TRACK) || (state == ST_LOCKED) || (state == ST_LOST));
  assign go_cold    = run && bias_last && !force_band;
  assign go_relock  = run && relock_req && !force_band && slope_ok;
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
              if (lms_busy) begin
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
    end
  end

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
      // pending relock: a write outside TRACK, LOCKED, LOST and FAILED while running
      if (!run || relock_req || n_state == ST_FAILED || state == ST_FAILED)
        relock_pend <= 1'b0;
      else if (fcw_wr && cold && !relock_req)
        relock_pend <= 1'b1;
    end
  end

endmodule
