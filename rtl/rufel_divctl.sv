// RUFEL clk_div domain: MASH-1 on the FCW fraction, divide ratio, DTC code.
// Every flop here runs on the FALLING edge of clk_div (div_r); the analog side samples
// ratio, s and df on the RISING edge, so they are still around the sampling edge.
//
// Modulator (one step a falling edge, frac = FCW fraction / 2^16, acc in [0,1)):
//   c[j]   = carry of acc[j-1] + frac
//   acc[j] = acc[j-1] + frac - c[j]
//   N[j]   = int + c[j]                   (16..25 for int 16..24)
// N[j] DCO cycles end on divider edge j, which then comes early by acc[j]*Tdco; the DTC adds
// it back:
//   x[j]    = 88 + 128*g*(1/2 - acc[j])  (code units, 23 fraction bits, g in Q2.14)
//   code[j] = clip(floor(x[j] + rq[j-1]), 0, 175),  rq[j] = frac(x[j] + rq[j-1])
// i.e. 88 + round(128*g*(1/2 - acc)) with the fraction requantised by a first-order
// delta-sigma instead of rounded: the mean of code equals the mean of x. code falls as acc
// rises (a higher code shortens the DTC delay), code = 88 at acc = 1/2 and g = 1;
// s = code / 16 (0..10), df = code % 16.
//
// Latencies (block contract, timing between the clock domains):
//   RATIO_LAT: the divider's ratio sampled on rising edge k sets the interval from edge
//              k + RATIO_LAT to edge k + RATIO_LAT + 1 (0: rufel_analog's divider, whose
//              ratio sets the interval k to k + 1; 1 for a divider with a cycle of pipeline).
//   CODE_LAT:  s, df sampled on rising edge k set the DTC code of edge k + CODE_LAT (1).
// Values leaving the falling edge after edge m are sampled on rising edge m + 1, so they
// must be N[m + RATIO_LAT + 2] and code[m + CODE_LAT + 1]: the modulator runs
// D = RATIO_LAT + 1 - CODE_LAT steps ahead of the code (D = 0 by default: the ratio and the
// code of the same edge leave together). A negative D delays the ratio instead.
// acc_out leaves with s and df: the acc (Q0.16) of the code they carry, for the LMS's
// pairing on the clk_ref side (rufel_lms).
// Slips (rufel_slip, the phase capture): a step of the gray count slip_dn lowers one ratio
// by 1, of slip_up raises one by 1 (below, where the counts cross); N[j] above then reads
// int + c[j] -/+ 1 for that one edge. No slip down at ratio 16 (15 would leave the DTC's
// reset too short, review R22), a slip up may make 26; a request not applied within
// SLIP_DROP falling edges is dropped.
// Realignment (relock, review R18): rl_req (level, clk_ref domain, through a synchroniser)
// rising: this falling edge puts out n1 = round(x1) as the ratio (x1 held still by the
// caller; above 31 the aim moves to the next edge: n1 = round(x1 - FCW), its interval the
// modulator's own, about FCW), the slips
// applied are set to the synchronised counts (no old slip replays), and RATIO_LAT + 1 falling
// edges later, inside the interval that counts n1, dh_div rises: with rufel_seq's dh_ref it
// holds the divider (dh). It falls on the first falling edge after the divider runs again.
// Reset: acc = 0, rq = 0, ratio = RATIO_RST (the FCW's integer part: no carry), code 88
// (s = 5, df = 8), acc_out 1/2 (code 88's acc at g = 1); the delay lines hold acc 0 and
// RATIO_RST; the slip counts (synchronised and applied) 0. The first falling edge after
// the release takes the first step from acc = 0.
`timescale 1ns / 1ps

module rufel_divctl
  import rufel_pkg::*;
#(
    parameter int RATIO_LAT = 0,
    parameter int CODE_LAT  = 1,
    parameter logic [4:0] RATIO_RST = RST_FCW[20:16]  // ratio at reset: FCW's integer part
) (
    input  logic          clk_div,
    input  logic          rst_n,     // released on a falling edge of clk_div
    input  logic [20:0]   fcw,       // int[20:16] . frac[15:0], from the handshake
    input  logic [GW-1:0] g,         // Q2.14, from the handshake
    input  logic [2:0]    slip_dn,   // gray counts of divider slips (rufel_slip, clk_ref)
    input  logic [2:0]    slip_up,
    input  logic          rl_req,    // realignment request (clk_ref domain, level)
    input  logic [13:0]   x1,        // the realignment's aim, Q6.8 DCO periods (held with rl_req)
    output logic          dh_div,    // the divider hold's clk_div half
    output logic [4:0]    ratio,
    output logic [3:0]    s,
    output logic [3:0]    df,
    output logic [15:0]   acc_out
);

  localparam int D  = RATIO_LAT + 1 - CODE_LAT;
  localparam int DA = (D > 0) ? D : 0;   // steps the code's acc lags the modulator
  localparam int DR = (D < 0) ? -D : 0;  // steps the ratio lags the modulator

  // ---- MASH-1 ----
  logic [FCW_FB-1:0] acc_q;     // acc of the step last taken
  logic [FCW_FB:0]   sum;
  logic [FCW_FB-1:0] acc_next;
  logic              carry;
  logic [4:0]        ratio_next;

  assign sum        = {1'b0, acc_q} + {1'b0, fcw[FCW_FB-1:0]};
  assign carry      = sum[FCW_FB];
  assign acc_next   = sum[FCW_FB-1:0];
  // Divider slips (rufel_slip): each count step of slip_dn lowers one ratio by 1 (the edge
  // comes a DCO period earlier), of slip_up raises one by 1, one slip an edge, lowering
  // first; a lowering waits while it would give 15, a raise while it would give 27, and either
  // is dropped after SLIP_DROP edges of waiting, so the ratio stays within 16..26 (R22). The
  // counts cross on two flops each (gray: one bit changes at a time). The MASH and the DTC
  // code do not see a slip.
  localparam int SLIP_DROP = 4;             // falling edges a blocked slip may wait
  logic [2:0] dn_s2, up_s2;                 // synchronised gray counts (rufel_sync2, a bit each)
  logic [2:0] dn_c, up_c;                   // slips applied (gray)
  logic       dn_pend, up_pend, do_dn, do_up, dn_drop, up_drop;
  logic [2:0] dn_wait, up_wait;             // edges a pending slip has waited
  logic [4:0] ratio_mash;
  logic       rq_s, rq_q;                   // rl_req synchronised, and one edge older
  logic       rl_go;                        // the realignment starts on this edge
  assign ratio_mash = fcw[20:16] + {4'b0000, carry};
  assign rl_go      = rq_s && !rq_q;
  // the first ratio of the realignment
  logic [14:0] y1;               // x1, Q6.8, + 1/2 for rounding
  /* verilator lint_off UNUSEDSIGNAL */
  logic [14:0] y2;               // y1 less the FCW (its integer bits used)
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  n1;
  logic [6:0]  y1i, y2i;         // their integer parts
  assign y1 = {1'b0, x1} + 15'd128;
  assign y2 = y1 - {2'b00, fcw[20:8]};
  assign y1i = y1[14:8];
  assign y2i = y2[14:8];
  // below the divider's range 8, else the first edge's form up to 31, else the next edge's
  assign n1 = (y1i < 7'd8)  ? 5'd8
            : (y1i <= 7'd31) ? y1i[4:0]
            : (y2i < 7'd8)  ? 5'd8
            : (y2i <= 7'd31) ? y2i[4:0] : 5'd31;
  assign dn_pend    = (dn_s2 != dn_c);
  assign up_pend    = (up_s2 != up_c);
  assign do_dn      = dn_pend && (ratio_mash > 5'd16) && !rl_go;
  assign do_up      = !do_dn && up_pend && (ratio_mash < 5'd26) && !rl_go;
  assign dn_drop    = dn_pend && !do_dn && (32'(dn_wait) + 1 >= SLIP_DROP);
  assign up_drop    = up_pend && !do_up && (32'(up_wait) + 1 >= SLIP_DROP);
  assign ratio_next = rl_go ? n1 : do_dn ? ratio_mash - 5'd1 : do_up ? ratio_mash + 5'd1
                    : ratio_mash;

  function automatic logic [2:0] gray_inc(input logic [2:0] gc);
    logic [2:0] b;
    b[2] = gc[2];
    b[1] = gc[2] ^ gc[1];
    b[0] = gc[2] ^ gc[1] ^ gc[0];
    b    = b + 3'd1;
    return b ^ (b >> 1);
  endfunction

  for (genvar i = 0; i < 3; i++) begin : g_slip_sync
    rufel_sync2 #(.NEG(1'b1)) u_dn (.clk(clk_div), .rst_n, .d(slip_dn[i]), .q(dn_s2[i]));
    rufel_sync2 #(.NEG(1'b1)) u_up (.clk(clk_div), .rst_n, .d(slip_up[i]), .q(up_s2[i]));
  end
  rufel_sync2 #(.NEG(1'b1)) u_rq (.clk(clk_div), .rst_n, .d(rl_req), .q(rq_s));

  // realignment: n1 out on rl_go, dh_div up RATIO_LAT + 1 edges later (the edge after the one
  // that latches n1 in the divider), down on the edge after the divider runs again
  logic [1:0] hcnt;
  logic       h_arm;
  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      dn_c <= '0; up_c <= '0; dn_wait <= '0; up_wait <= '0;
      rq_q <= 1'b0; h_arm <= 1'b0; hcnt <= '0; dh_div <= 1'b0;
    end else begin
      rq_q <= rq_s;
      if (rl_go) begin
        dn_c <= dn_s2;
        up_c <= up_s2;
        dn_wait <= '0;
        up_wait <= '0;
      end else begin
        if (do_dn) dn_c <= gray_inc(dn_c);
        else if (dn_drop) dn_c <= dn_s2;
        if (do_up) up_c <= gray_inc(up_c);
        else if (up_drop) up_c <= up_s2;
        dn_wait <= (dn_pend && !do_dn && !dn_drop) ? dn_wait + 3'd1 : 3'd0;
        up_wait <= (up_pend && !do_up && !up_drop) ? up_wait + 3'd1 : 3'd0;
      end
      if (dh_div) dh_div <= 1'b0;
      else if (rl_go) begin
        h_arm <= 1'b1;
        hcnt  <= 2'(RATIO_LAT);
      end else if (h_arm) begin
        if (hcnt == 2'd0) begin
          h_arm  <= 1'b0;
          dh_div <= 1'b1;
        end else hcnt <= hcnt - 2'd1;
      end
    end
  end

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) acc_q <= '0;
    else        acc_q <= acc_next;
  end

  // ---- latency alignment ----
  logic [FCW_FB-1:0] acc_code;   // acc of the edge whose code leaves on this falling edge
  logic [4:0]        ratio_sel;

  generate
    if (DA == 0) begin : g_acc0
      assign acc_code = acc_next;
    end else if (DA == 1) begin : g_acc1
      assign acc_code = acc_q;
    end else begin : g_accn
      logic [FCW_FB-1:0] acc_dl[DA-1];  // acc_dl[i]: acc_q delayed by i + 1 steps
      always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
          for (int i = 0; i < DA - 1; i++) acc_dl[i] <= '0;
        end else begin
          acc_dl[0] <= acc_q;
          for (int i = 1; i < DA - 1; i++) acc_dl[i] <= acc_dl[i-1];
        end
      end
      assign acc_code = acc_dl[DA-2];
    end

    if (DR == 0) begin : g_rat0
      assign ratio_sel = ratio_next;
    end else begin : g_ratn
      logic [4:0] ratio_dl[DR];  // ratio_dl[i]: ratio_next delayed by i + 1 steps
      always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
          for (int i = 0; i < DR; i++) ratio_dl[i] <= RATIO_RST;
        end else begin
          ratio_dl[0] <= ratio_next;
          for (int i = 1; i < DR; i++) ratio_dl[i] <= ratio_dl[i-1];
        end
      end
      assign ratio_sel = ratio_dl[DR-1];
    end
  endgenerate

  // ---- DTC code with first-order delta-sigma requantisation ----
  localparam int XFB = GFB + FCW_FB - 7;  // fraction bits of x: 128*g*d has 30 - 7 = 23

  localparam logic signed [37:0] X_MID = 38'(CODE_MID) <<< XFB;  // 88 in Q.23

  logic [XFB-1:0]      rq;     // requantiser residue
  logic signed [17:0]  dlt;    // 1/2 - acc, Q1.16
  logic signed [17:0]  g_s;    // g, Q2.14, as a signed operand
  logic signed [35:0]  prod;   // g*(1/2 - acc) in Q.30 = 128*g*(1/2 - acc) in Q.23
  logic signed [37:0]  x_fx;   // x + rq, Q.23
  logic signed [14:0]  code_f; // floor(x + rq)
  logic [7:0]          code;

  assign dlt    = 18'sd32768 - $signed({2'b00, acc_code});
  assign g_s    = $signed({2'b00, g});
  assign prod   = g_s * dlt;
  assign x_fx   = X_MID + {{2{prod[35]}}, prod} + $signed({15'b0, rq});
  assign code_f = x_fx[37:XFB];
  assign code   = (code_f < 15'sd0) ? 8'd0
                : (code_f > 15'(CODE_MAX)) ? 8'(CODE_MAX)
                : code_f[7:0];

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      rq    <= '0;
      ratio <= RATIO_RST;
      s     <= 4'(CODE_MID / 16);
      df    <= 4'(CODE_MID % 16);
      acc_out <= 16'h8000;
    end else begin
      rq    <= x_fx[XFB-1:0];
      ratio <= ratio_sel;
      s     <= code[7:4];
      df    <= code[3:0];
      acc_out <= acc_code;
    end
  end

endmodule
