// RUFEL band search (clk_ref domain, rising edge): the binary search on the DCO counter at
// start-up, the bracketing steps, and the relock's predicted band with two local steps. It
// owns the band output bd. Contract and timings: header of rufel_pkg.
//
// Count windows. A step "launches" a band b with a window of W cycles: bd = b right after
// the launch edge; the next S edges (S = settle, at least SETTLE_MIN = 4) add nothing, so
// that the band, the counter's restart and its synchronisers settle (rufel_jcnt: an
// increment used on edge e covers the samples of edges e-4 and e-3); the W edges after them
// each add the counter's increment to the sum (every reference cycle, never end minus start
// of the wrapping counter); the last of them compares the sum with the target FCW*W/2
// Johnson steps (FCW in 5.16, exact): "slow" if below. That edge also launches the next
// band, so a step takes S + W edges.
// Binary search (go_cold): bit 5 first, trial = bits kept | the bit, windows 4, 4, 8, 8, 16,
//   32; slow keeps the bit. The sixth trial's count (32 cycles) starts the bracketing walk.
// Bracketing walk: from the last band counted, walk one band at a time, up if it was slow,
//   else down, counting 32 cycles, until two adjacent bands bracket the target (lower one
//   slow, upper one not); the nearer of the two is taken, a tie the upper. The walk never
//   turns, so it ends within 63 steps. Needing a band past 63 or below 0 (the target beyond
//   the end band's count at fine 128): the end band is counted at the end of its fine range
//   (fine 0 at 63, fine 255 at 0; 32 cycles); if the target lies within that range the end
//   band is found (its fine-128 count is C; the slope from its neighbour, counted first
//   when the binary search ended there), else fail, the end band held. (At ss band 63 gives
//   5.93 GHz at fine 128 and 6.19 GHz at fine 0: 6.0 GHz is in its fine range.)
// Relock (go_relock, slope known): predicted band b = found + round((16*FCW - C)/slope),
//   C the found band's 32-cycle count and slope the count difference of the bracketing
//   pair, by a 7-cycle restoring division, clamped to 0..63; then the predicted band and its
//   neighbour towards the target are counted over 16 cycles; if they bracket the target the
//   nearer is taken, else the second. A neighbour past 0..63: the end band's fine range is
//   counted as in the cold search; within it the end band is taken, else fail, the band held.
// A prediction more than REL_SPAN bands from the found band runs the binary search and
//   the bracketing walk instead (as go_cold, kf kept): the straight law overshoots on long
//   jumps, since the band step grows with frequency (review X2).
// The relock's first window waits REL_SETTLE more edges (the counter was off in TRACK, and
//   its restart must be out of the count: review R25).
// law_load (a preset start given PRESET_LAW): found = band, c_found = law_c, slope =
//   law_slope, slope_ok, as if a search had found them. self_load (a relock the logic starts
//   by itself from the current band, R26): found = bd, c_found = 16*FCW rounded, so that the
//   relock that follows predicts the current band. nudge_up / nudge_dn (idle): bd one band
//   up / down, within 0..63 (the relock's check of the band taken against its fine range).
// Fine step (fine_meas, review case R6): after the bracketing the chosen band is counted at
//   fine code 0 and at 255, 32 cycles each (one settle edge more, for fn to follow), and
//   kf = count(0) - count(255) is kept (kf_ok) for the proportional gain's scaling
//   (rufel_bscale). fine_on / fine_code tell the sequencer which fine code to load meanwhile.
// bd: follows band while use_reg (the preset path, force_band, stopped), BAND_FIRST while
//   park (BIAS), else the band under count and, after the search, the band found.
// fcnt_en: high from go_cold / go_relock until the search ends (or stop).
// done / fail: one-cycle pulses on the edge after the search ends.
`timescale 1ns / 1ps

module rufel_band
  import rufel_pkg::*;
#(
    parameter logic [5:0] BAND_RST = RST_BAND
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        use_reg,
    input  logic [5:0]  band,
    input  logic        park,
    input  logic        go_cold,
    input  logic        go_relock,
    input  logic        stop,
    input  logic [20:0] fcw,
    input  logic [3:0]  settle,
    input  logic [4:0]  inc,
    input  logic        fine_meas,   // measure the fine step after the cold search
    input  logic        law_load,    // take found, c_found, slope from a preset law
    input  logic [9:0]  law_c,
    input  logic [9:0]  law_slope,
    input  logic        self_load,   // take found = bd, c_found = 16*FCW (a relock from here)
    input  logic        nudge_up,
    input  logic        nudge_dn,
    output logic        fine_on,     // the fine code is fine_code (else mid-scale)
    output logic [7:0]  fine_code,
    output logic [9:0]  kf,          // count at fine 0 minus count at fine 255, 32 cycles
    output logic        kf_ok,       // kf measured by the last cold search
    output logic [5:0]  bd,
    output logic        fcnt_en,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        slope_ok,
    output logic [5:0]  found,
    output logic [9:0]  c_found,
    output logic [9:0]  slope
);

  typedef enum logic [3:0] {
    B_IDLE = 4'd0,
    B_SAR  = 4'd1,
    B_BRK  = 4'd2,
    B_DIV  = 4'd3,
    B_REL1 = 4'd4,
    B_REL2 = 4'd5,
    B_FN0  = 4'd6,
    B_FN1  = 4'd7,
    B_NB   = 4'd8,    // the end band's neighbour at fine 128 (its slope), 32 cycles
    B_END  = 4'd9     // the end band at the end of its fine range, 32 cycles
  } bstate_t;

  bstate_t    st;
  logic [5:0] m_cnt;      // edges since the launch
  logic [9:0] m_sum;      // Johnson steps so far in the window
  logic [2:0] m_lw;       // log2 of the window
  logic [2:0] i_sar;      // binary search step 0..5
  logic [5:0] sar;        // bits kept
  logic [5:0] cur;        // last band counted (walk, relock step 1)
  logic [9:0] c_cur;      // its count
  logic       slow_cur;   // it was slow
  logic       up;         // walk direction
  // relock division
  logic [32:0] rem;
  logic [6:0]  q;
  logic [2:0]  i_div;
  logic        neg;
  // end bands
  logic        e_top;     // the end band is 63 (else 0)
  logic        e_rel;     // the end check comes from a relock step
  logic [9:0]  c_end;     // the end band's count at fine 128
  logic [9:0]  c_nb;      // its neighbour's count (62 or 1)

  // ---- the window in progress ----
  logic [5:0]  s_eff;
  logic [6:0]  w_len;
  logic        m_last;
  logic [9:0]  total;
  logic [25:0] tgt;       // FCW*W/2 in Q.16
  logic        slow;

  // the fine windows wait one edge more: the fine code reaches fn one edge after bd moves
  localparam int REL_SETTLE = 4;
  assign s_eff  = ((settle < 4'(SETTLE_MIN)) ? 6'(SETTLE_MIN) : {2'b00, settle})
                + {5'h00, fine_on} + ((st == B_REL1) ? 6'(REL_SETTLE) : 6'd0);
  assign w_len  = 7'd1 << m_lw;
  assign m_last = ({1'b0, m_cnt} == 7'(s_eff) + w_len - 7'd1);
  assign total  = m_sum + {5'b00000, inc};
  assign tgt    = {5'b00000, fcw} << (m_lw - 3'd1);
  assign slow   = ({total, 16'h0} < tgt);

  // window of binary-search step i: 4, 4, 8, 8, 16, 32
  function automatic logic [2:0] lw_of(input logic [2:0] i);
    case (i)
      3'd0, 3'd1: return 3'd2;
      3'd2, 3'd3: return 3'd3;
      3'd4:       return 3'd4;
      default:    return 3'd5;
    endcase
  endfunction

  // the binary search's first trial (go_cold, and a relock too far for the band law)
  task automatic start_sar();
    st       <= B_SAR;
    slope_ok <= 1'b0;
    i_sar    <= 3'd0;
    sar      <= 6'd0;
    bd       <= BAND_FIRST;
    m_cnt    <= 6'd0;
    m_sum    <= 10'd0;
    m_lw     <= lw_of(3'd0);
  endtask

  // the nearer of a bracketing pair (lo slow, hi not) to the target t (Q.16)
  function automatic logic pick_hi(input logic [9:0] c_lo, input logic [9:0] c_hi,
                                   input logic [25:0] t);
    logic [26:0] d_lo, d_hi;
    d_lo = {1'b0, t} - {1'b0, c_lo, 16'h0};
    d_hi = {1'b0, c_hi, 16'h0} - {1'b0, t};
    return !(d_lo < d_hi);
  endfunction

  // relock prediction: |16*FCW - C| in Q.16 plus half a slope (rounding)
  logic [26:0] dlt_s;
  logic [26:0] dlt_abs;
  assign dlt_s   = {2'b00, fcw, 4'h0} - {1'b0, c_found, 16'h0};
  assign dlt_abs = dlt_s[26] ? (~dlt_s + 27'd1) : dlt_s;

  logic [32:0] sub;       // slope << (16 + i_div): up to 10 + 16 + 6 bits
  assign sub = {7'h00, slope, 16'h0} << i_div;

  logic       q_bit;      // this division step's quotient bit
  logic [6:0] q_fin;      // the quotient with this step's bit
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] bp_wide;    // found -+ q, clamped to 0..63 (bit 6 always 0)
  /* verilator lint_on UNUSEDSIGNAL */
  assign q_bit = (rem >= sub);
  assign q_fin = q_bit ? (q | (7'd1 << i_div)) : q;
  always_comb begin
    if (neg) bp_wide = ({1'b0, found} > q_fin) ? ({1'b0, found} - q_fin) : 7'd0;
    else     bp_wide = ({1'b0, found} + q_fin > 7'd63) ? 7'd63 : ({1'b0, found} + q_fin);
  end

  logic        lo_slow;
  logic        pk;
  always_comb begin
    lo_slow = 1'b0;
    pk = 1'b0;
    if (st == B_BRK) begin
      if (up) pk = pick_hi(c_cur, total, tgt);
      else    pk = pick_hi(total, c_cur, tgt);
    end else if (st == B_REL2) begin
      lo_slow = slow_cur;  // step 1 was the lower band when it was slow
      if (slow_cur) pk = pick_hi(c_cur, total, tgt);
      else          pk = pick_hi(total, c_cur, tgt);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= B_IDLE;
      bd       <= BAND_RST;
      fcnt_en  <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      slope_ok <= 1'b0;
      found    <= BAND_RST;
      fine_on  <= 1'b0;
      fine_code <= 8'd128;
      kf       <= '0;
      kf_ok    <= 1'b0;
      c_found  <= '0;
      slope    <= '0;
      m_cnt    <= '0;
      m_sum    <= '0;
      m_lw     <= 3'd2;
      i_sar    <= '0;
      sar      <= '0;
      cur      <= '0;
      c_cur    <= '0;
      slow_cur <= 1'b0;
      up       <= 1'b0;
      rem      <= '0;
      q        <= '0;
      i_div    <= '0;
      neg      <= 1'b0;
      e_top    <= 1'b0;
      e_rel    <= 1'b0;
      c_end    <= '0;
      c_nb     <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      // the window counter runs in every counting state
      m_cnt <= m_cnt + 6'd1;
      if ({1'b0, m_cnt} >= 7'(s_eff)) m_sum <= total;

      if (stop) begin
        st      <= B_IDLE;
        fcnt_en <= 1'b0;
        fine_on <= 1'b0;
      end else if (go_cold) begin
        fcnt_en  <= 1'b1;
        kf_ok    <= 1'b0;
        fine_on  <= 1'b0;
        start_sar();
      end else if (law_load) begin
        found    <= band;
        c_found  <= law_c;
        slope    <= law_slope;
        slope_ok <= (law_c != 10'd0) && (law_slope != 10'd0);
      end else if (self_load) begin
        found   <= bd;
        c_found <= 10'({1'b0, fcw[20:12]} + {9'h0, fcw[11]});
      end else if (go_relock) begin
        st      <= B_DIV;
        fcnt_en <= 1'b1;
        neg     <= dlt_s[26];
        rem     <= {6'h00, dlt_abs} + {8'h00, slope, 15'h0};
        q       <= 7'd0;
        i_div   <= 3'd6;
      end else begin
        case (st)
          B_SAR: if (m_last) begin
            logic [5:0] kept, nb;
            kept = slow ? (sar | (6'd32 >> i_sar)) : sar;
            if (i_sar != 3'd5) begin
              nb     = kept | (6'd32 >> (i_sar + 3'd1));
              sar    <= kept;
              i_sar  <= i_sar + 3'd1;
              bd     <= nb;
              m_cnt  <= 6'd0;
              m_sum  <= 10'd0;
              m_lw   <= lw_of(i_sar + 3'd1);
            end else begin
              // the sixth trial (32 cycles) starts the walk
              cur      <= bd;
              c_cur    <= total;
              slow_cur <= slow;
              up       <= slow;
              if ((slow && bd == 6'd63) || (!slow && bd == 6'd0)) begin
                // past an end band: its neighbour first (the slope), then its fine range
                e_top     <= slow;
                e_rel     <= 1'b0;
                c_end     <= total;
                st        <= B_NB;
                bd        <= slow ? 6'd62 : 6'd1;
                m_cnt     <= 6'd0;
                m_sum     <= 10'd0;
                m_lw      <= 3'd5;
              end else begin
                st    <= B_BRK;
                bd    <= slow ? bd + 6'd1 : bd - 6'd1;
                m_cnt <= 6'd0;
                m_sum <= 10'd0;
                m_lw  <= 3'd5;
              end
            end
          end
          B_BRK: if (m_last) begin
            if (up != slow) begin
              // bracketed: up and this band not slow, or down and this band slow; then,
              // with fine_meas, the chosen band at fine 0 and at fine 255 (32 cycles each)
              if (fine_meas) begin
                st        <= B_FN0;
                fine_on   <= 1'b1;
                fine_code <= 8'd0;
                m_cnt     <= 6'd0;
                m_sum     <= 10'd0;
              end else begin
                st      <= B_IDLE;
                fcnt_en <= 1'b0;
                done    <= 1'b1;
              end
              slope_ok <= 1'b1;
              slope    <= up ? (total - c_cur) : (c_cur - total);
              if (up) begin
                found   <= pk ? bd : cur;
                c_found <= pk ? total : c_cur;
                bd      <= pk ? bd : cur;
              end else begin
                found   <= pk ? cur : bd;
                c_found <= pk ? c_cur : total;
                bd      <= pk ? cur : bd;
              end
            end else if ((up && bd == 6'd63) || (!up && bd == 6'd0)) begin
              // past an end band: the neighbour was counted last; the end band's fine range
              e_top     <= up;
              e_rel     <= 1'b0;
              c_end     <= total;
              c_nb      <= c_cur;
              st        <= B_END;
              fine_on   <= 1'b1;
              fine_code <= up ? 8'd0 : 8'd255;
              m_cnt     <= 6'd0;
              m_sum     <= 10'd0;
            end else begin
              cur   <= bd;
              c_cur <= total;
              bd    <= up ? bd + 6'd1 : bd - 6'd1;
              m_cnt <= 6'd0;
              m_sum <= 10'd0;
            end
          end
          B_DIV: begin
            if (q_bit) rem <= rem - sub;
            q <= q_fin;
            if (i_div == 3'd0 && q_fin > 7'(REL_SPAN)) begin
              // too far for the band law: the binary search, as go_cold (kf kept)
              start_sar();
            end else if (i_div == 3'd0) begin
              st    <= B_REL1;
              bd    <= bp_wide[5:0];
              m_cnt <= 6'd0;
              m_sum <= 10'd0;
              m_lw  <= 3'd4;
            end else begin
              i_div <= i_div - 3'd1;
            end
          end
          B_REL1: if (m_last) begin
            cur      <= bd;
            c_cur    <= total;
            slow_cur <= slow;
            if ((slow && bd == 6'd63) || (!slow && bd == 6'd0)) begin
              // past an end band: its fine range (32 cycles)
              e_top     <= slow;
              e_rel     <= 1'b1;
              st        <= B_END;
              fine_on   <= 1'b1;
              fine_code <= slow ? 8'd0 : 8'd255;
              m_cnt     <= 6'd0;
              m_sum     <= 10'd0;
              m_lw      <= 3'd5;
            end else begin
              st    <= B_REL2;
              bd    <= slow ? bd + 6'd1 : bd - 6'd1;
              m_cnt <= 6'd0;
              m_sum <= 10'd0;
            end
          end
          B_NB: if (m_last) begin
            c_nb      <= total;
            bd        <= e_top ? 6'd63 : 6'd0;
            st        <= B_END;
            fine_on   <= 1'b1;
            fine_code <= e_top ? 8'd0 : 8'd255;
            m_cnt     <= 6'd0;
            m_sum     <= 10'd0;
          end
          B_END: if (m_last) begin
            // within the end band's fine range: fine 0 at 63 not slow, fine 255 at 0 slow
            if (e_top != slow) begin
              if (e_rel) begin
                fine_on <= 1'b0;
                st      <= B_IDLE;
                fcnt_en <= 1'b0;
                done    <= 1'b1;
              end else begin
                found    <= bd;
                c_found  <= c_end;
                slope_ok <= 1'b1;
                slope    <= e_top ? (c_end - c_nb) : (c_nb - c_end);
                if (fine_meas) begin
                  st        <= B_FN0;
                  fine_code <= 8'd0;
                  m_cnt     <= 6'd0;
                  m_sum     <= 10'd0;
                end else begin
                  fine_on <= 1'b0;
                  st      <= B_IDLE;
                  fcnt_en <= 1'b0;
                  done    <= 1'b1;
                end
              end
            end else begin
              fine_on <= 1'b0;
              st      <= B_IDLE;
              fcnt_en <= 1'b0;
              fail    <= 1'b1;
            end
          end
          B_FN0: if (m_last) begin
            c_cur     <= total;
            fine_code <= 8'd255;
            m_cnt     <= 6'd0;
            m_sum     <= 10'd0;
            st        <= B_FN1;
          end
          B_FN1: if (m_last) begin
            // a higher fine code slows the DCO: the fine-0 count is the larger
            kf      <= (c_cur > total) ? (c_cur - total) : 10'd0;
            kf_ok   <= (c_cur > total);
            fine_on <= 1'b0;
            st      <= B_IDLE;
            fcnt_en <= 1'b0;
            done    <= 1'b1;
          end
          B_REL2: if (m_last) begin
            st      <= B_IDLE;
            fcnt_en <= 1'b0;
            done    <= 1'b1;
            // bracketed (step 1 slow, step 2 not, or the reverse): the nearer; else step 2
            if (slow_cur != slow) bd <= (lo_slow == pk) ? bd : cur;
          end
          B_IDLE: begin
            if (nudge_up && bd != 6'd63) bd <= bd + 6'd1;
            else if (nudge_dn && bd != 6'd0) bd <= bd - 6'd1;
          end
          default: ;
        endcase
      end

      // bd overrides: the register's band (stopped, preset path, force_band), BIAS's band
      if (use_reg) bd <= band;
      else if (park && !go_cold) bd <= BAND_FIRST;
    end
  end

  assign busy = (st != B_IDLE);

endmodule
