// RUFEL gain scaling unit bench (Icarus): rufel_bscale alone, and inside rufel_logic for the
// preset start (review case R6). r = FINE_REF/kf in Q4.8, floored; TRACK gains times r;
// ACQUIRE gains times r but scaled up no further than ACQ_BETA_MAX / ACQ_ALPHA_MAX (64 and 8
// codes) or the value written if higher; the products' bits below r's LSB dropped. Expected
// values worked by hand in the comments. Cases (each fails without the rule it names):
//   A. reset (the register map's FINE_CFG, 0): r = 0, every gain as written
//   B. FINE_REF 14, kf 8 (measured, kf_ok): r = 3584/8 = 448 (1.75, above 1): the loop
//      bench's ACQUIRE gains 1.5 and 3/32 code to 2.625 and 0.1640625, TRACK times 1.75,
//      after the 13-edge division (the gains as written until then)
//   C. kf 28: r = 128 (0.5, below 1): both gears halved
//   D. ACQUIRE 32 and 4 codes, kf 7: r = 512 (2.0): 64 and 8, at the bounds
//   E. kf 5: r = floor(3584/5) = 716 (2.797): ACQUIRE held at 64 and 8, TRACK times 716/256;
//      back to kf 8: 56 and 7, under the bounds (the bound seen from both sides)
//   F. the register map's ACQUIRE gains, 64 and 8 codes: as written at r = 1.75, 32 and 4 at
//      r = 0.5; written above the bounds (100 and 12 codes): as written at r = 1.75, 50 and 6
//      at r = 0.5
//   G. truncation: ACQ_ALPHA 98305 * 448 / 256 = 172033.75 -> 172033; TRK 2049 * 716 / 256
//      = 5730.8 -> 5730
//   H. the source: kf_ok = 0 takes KF_PRESET (12: r = 298), kf_ok = 1 the measured kf (20:
//      r = 179); KF_PRESET 0 with kf_ok = 0, or FINE_REF 0: the gains as written at once
//   I. saturation and clamp: FINE_REF 1023 / kf 1: r = 4095; 1.5 codes to 23.99, under the
//      bound; a TRACK gain clamped at 2^28 - 1
//   J. reset values FINE_REF_RST 14, KF_PRE_RST 8: r = 448 and the gains scaled from reset
//   K. rufel_logic, preset start from reset (CTRL_RST run + preset, ACQ_BETA 1.5, ACQ_ALPHA
//      3/32 code, preset fine code 128.0): with FINE_CFG 14 | 8 << 16 the PI takes 2.625 and
//      0.1640625 code and the first update (late = 0) gives fn = floor(128 + 0.1640625 +
//      2.625) = 130; with the register map's FINE_CFG (0) 1.5 and 0.09375: fn = 129; FINE_CFG
//      and RB_FINE read back the fields; the gear shift takes the gains the PI takes; a
//      FINE_CFG write (14 | 7 << 16) gives r = 512 13 edges later, the gains doubled
//   L. rufel_cosim's preset form (LOAD = 0) with FINE_CFG 14 | 8 << 16: FINE_REF 14,
//      KF_PRESET 8, r = 448 and ACQUIRE beta 2.625 code in the logic
// Prints "FAIL ..." a failed check, "failures = N" and "bscale: N passed, N failed".
`timescale 1ns / 1ps

module tb_rufel_bscale;
  import rufel_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;
  always #2 clk = ~clk;

  // ------------------------------------------------------------------ rufel_bscale alone
  logic          kf_ok = 1'b0;
  logic [9:0]    kf = '0, kf_pre = '0, fine_ref = '0;
  logic [IW-1:0] trk_beta = RST_TRK_BETA, trk_alpha = RST_TRK_ALPHA;
  logic [IW-1:0] acq_beta = 28'h018_0000, acq_alpha = 28'h001_8000;   // 1.5, 3/32 code
  logic [IW-1:0] beta_trk, alpha_trk, beta_acq, alpha_acq;
  logic [11:0]   r;

  rufel_bscale dut (
      .clk, .rst_n, .kf_ok, .kf, .kf_pre, .fine_ref, .trk_beta, .trk_alpha, .acq_beta,
      .acq_alpha, .beta_trk, .alpha_trk, .beta_acq, .alpha_acq, .r
  );

  // reset values 14 and 8 (case J)
  logic [IW-1:0] beta_trk_i, alpha_trk_i, beta_acq_i, alpha_acq_i;
  logic [11:0]   r_i;
  rufel_bscale #(.FINE_REF_RST(10'd14), .KF_PRE_RST(10'd8)) dut_i (
      .clk, .rst_n, .kf_ok(1'b0), .kf(10'd0), .kf_pre(10'd8), .fine_ref(10'd14),
      .trk_beta, .trk_alpha, .acq_beta, .acq_alpha, .beta_trk(beta_trk_i),
      .alpha_trk(alpha_trk_i), .beta_acq(beta_acq_i), .alpha_acq(alpha_acq_i), .r(r_i)
  );

  `include "tb_check.svh"

  // x * rr / 256, floored, clamped to the field: the expected gain
  function automatic logic [IW-1:0] times(input logic [IW-1:0] x, input int rr);
    longint p;
    p = (longint'(x) * rr) >>> 8;
    return (p > longint'(28'hFFF_FFFF)) ? 28'hFFF_FFFF : p[IW-1:0];
  endfunction

  // x * rr / 256 no higher than max(x, m): an ACQUIRE gain
  function automatic logic [IW-1:0] bound(input logic [IW-1:0] x, input int rr,
                                          input logic [IW-1:0] m);
    logic [IW-1:0] xs, top;
    xs  = times(x, rr);
    top = (x > m) ? x : m;
    return (xs > top) ? top : xs;
  endfunction

  // the gains in use are those of r_trk (TRACK) and r_acq (ACQUIRE, bounded); -1: as written
  function automatic bit gains_are(input int r_trk, input int r_acq);
    logic [IW-1:0] bt, at, ba, aa;
    bt = (r_trk < 0) ? trk_beta : times(trk_beta, r_trk);
    at = (r_trk < 0) ? trk_alpha : times(trk_alpha, r_trk);
    ba = (r_acq < 0) ? acq_beta : bound(acq_beta, r_acq, 28'h400_0000);
    aa = (r_acq < 0) ? acq_alpha : bound(acq_alpha, r_acq, 28'h080_0000);
    return (beta_trk == bt) && (alpha_trk == at) && (beta_acq == ba) && (alpha_acq == aa);
  endfunction

  // set the ACQUIRE registers (codes, Q8.20 integers)
  task automatic set_acq(input logic [IW-1:0] b, input logic [IW-1:0] a);
    @(negedge clk);
    acq_beta  = b;
    acq_alpha = a;
    #0.1;
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #0.1;
  endtask

  // new inputs, then: the gains before for 12 edges, r_new from the 13th on
  task automatic divide(input bit ok, input int k, input int kp, input int fr, input int r_exp,
                        input int rt_before, input int ra_before, input int rt, input int ra,
                        input string what);
    @(negedge clk);
    kf_ok = ok;
    kf = 10'(k);
    kf_pre = 10'(kp);
    fine_ref = 10'(fr);
    edges(12);
    check(gains_are(rt_before, ra_before),
          $sformatf("%s: 12 edges after the change the gains before (r %0d)", what, r));
    edges(1);
    check(r == 12'(r_exp), $sformatf("%s: r %0d after 13 edges (%0d)", what, r, r_exp));
    check(gains_are(rt, ra),
          $sformatf("%s: gains %0d %0d %0d %0d (TRACK r %0d, ACQUIRE r %0d)", what,
                    beta_trk, alpha_trk, beta_acq, alpha_acq, rt, ra));
  endtask

  // ------------------------------------------------------------------ rufel_logic (case K)
  logic clk_div = 1'b0;
  always #2.031 clk_div = ~clk_div;
  logic        late = 1'b0;
  logic [4:0]  addr = 5'h0;
  logic [31:0] wdata = 32'h0;
  logic        wr = 1'b0;
  logic [31:0] rd_s, rd_u;
  logic [5:0]  bd_s, bd_u;
  logic [7:0]  fn_s, fn_u;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]  ratio_s, ratio_u;
  logic [3:0]  s_s, s_u, df_s, df_u;
  logic        fe_s, fe_u, de_s, de_u, be_s, be_u, lk_s, lk_u, irq_s, irq_u;
  /* verilator lint_on UNUSEDSIGNAL */

  // scaled: FINE_CFG 14 | 8 << 16 as reset values
  rufel_logic #(
      .CTRL_RST(6'h05), .FCW_RST(21'h14_5000), .ACQ_BETA_RST(28'h018_0000),
      .ACQ_ALPHA_RST(28'h001_8000), .ACQ_CYCLES_RST(16'd1000),
      .FINE_REF_RST(10'd14), .KF_PRESET_RST(10'd8)
  ) lg_s (
      .clk_ref(clk), .clk_div, .rst_n, .late, .jc(12'h0), .addr, .wdata, .wr, .rdata(rd_s),
      .bd(bd_s), .fn(fn_s), .ratio(ratio_s), .s(s_s), .df(df_s), .fcnt_en(fe_s),
      .dco_en(de_s), .bias_en(be_s), .lock(lk_s), .irq(irq_s)
  );
  // unscaled: the register map's FINE_CFG
  rufel_logic #(
      .CTRL_RST(6'h05), .FCW_RST(21'h14_5000), .ACQ_BETA_RST(28'h018_0000),
      .ACQ_ALPHA_RST(28'h001_8000), .ACQ_CYCLES_RST(16'd1000)
  ) lg_u (
      .clk_ref(clk), .clk_div, .rst_n, .late, .jc(12'h0), .addr, .wdata, .wr, .rdata(rd_u),
      .bd(bd_u), .fn(fn_u), .ratio(ratio_u), .s(s_u), .df(df_u), .fcnt_en(fe_u),
      .dco_en(de_u), .bias_en(be_u), .lock(lk_u), .irq(irq_u)
  );

  // the co-simulation wrapper's preset form (case L): FINE_CFG = 14 | 8 << 16 as a build
  // parameter reaches the logic's FINE_REF and KF_PRESET
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] dout_k;
  /* verilator lint_on UNUSEDSIGNAL */
  rufel_cosim #(.LOAD(0), .FCW(32'h0014_5000), .ACQ_BETA(32'h0018_0000),
                .ACQ_ALPHA(32'h0001_8000), .FINE_CFG(32'h0008_000E)) cs_k (
      .din({clk, clk_div, rst_n, 1'b0, 12'h000}), .dout(dout_k)
  );

  initial begin
    // ---- A. reset: no scaling ----
    #5 rst_n = 1'b1;
    edges(2);
    check(r == 12'd0 && gains_are(-1, -1), $sformatf("A: reset: r %0d, gains as written", r));

    // ---- B. r = 1.75 ----
    divide(1'b1, 8, 0, 14, 448, -1, -1, 448, 448, "B: FINE_REF 14 / kf 8");
    check(beta_acq == 28'h02A_0000 && alpha_acq == 28'h002_A000,
          $sformatf("B: ACQUIRE 2.625 and 0.1640625 code (%h %h)", beta_acq, alpha_acq));

    // ---- C. r = 0.5 ----
    divide(1'b1, 28, 0, 14, 128, 448, 448, 128, 128, "C: kf 28");
    check(beta_acq == 28'h00C_0000, $sformatf("C: ACQUIRE beta 0.75 code (%h)", beta_acq));

    // ---- D. at the bounds: ACQUIRE 32 and 4 codes, r = 2 ----
    set_acq(28'h200_0000, 28'h040_0000);
    check(beta_acq == 28'h100_0000 && alpha_acq == 28'h020_0000,
          $sformatf("D: 32 and 4 codes at r 0.5: 16 and 2 (%h %h)", beta_acq, alpha_acq));
    divide(1'b1, 7, 0, 14, 512, 128, 128, 512, 512, "D: kf 7");
    check(beta_acq == 28'h400_0000 && alpha_acq == 28'h080_0000,
          $sformatf("D: ACQUIRE 64 and 8 codes at r 2, the bounds (%h %h)", beta_acq, alpha_acq));

    // ---- E. above the bounds, then below them again ----
    divide(1'b1, 5, 0, 14, 716, 512, 512, 716, 716, "E: kf 5");
    check(beta_acq == 28'h400_0000 && alpha_acq == 28'h080_0000 &&
          beta_trk == times(trk_beta, 716),
          $sformatf("E: ACQUIRE held at 64 and 8 codes (%h %h, not 89.5 and 11.2), TRACK times 2.797 (%h)",
                    beta_acq, alpha_acq, beta_trk));
    divide(1'b1, 8, 0, 14, 448, 716, 716, 448, 448, "E: back to kf 8");
    check(beta_acq == 28'h380_0000 && alpha_acq == 28'h070_0000,
          $sformatf("E: ACQUIRE 56 and 7 codes at r 1.75, under the bounds (%h %h)", beta_acq,
                    alpha_acq));

    // ---- F. the register map's gains; gains written above the bounds ----
    set_acq(RST_ACQ_BETA, RST_ACQ_ALPHA);
    check(beta_acq == RST_ACQ_BETA && alpha_acq == RST_ACQ_ALPHA,
          $sformatf("F: 64 and 8 codes at r 1.75: as written (%h %h)", beta_acq, alpha_acq));
    divide(1'b1, 28, 0, 14, 128, 448, 448, 128, 128, "F: kf 28");
    check(beta_acq == 28'h200_0000 && alpha_acq == 28'h040_0000,
          $sformatf("F: 64 and 8 codes at r 0.5: 32 and 4 (%h %h)", beta_acq, alpha_acq));
    set_acq(28'h640_0000, 28'h0C0_0000);   // 100 and 12 codes
    check(beta_acq == 28'h320_0000 && alpha_acq == 28'h060_0000,
          $sformatf("F: 100 and 12 codes at r 0.5: 50 and 6 (%h %h)", beta_acq, alpha_acq));
    divide(1'b1, 8, 0, 14, 448, 128, 128, 448, 448, "F: kf 8");
    check(beta_acq == 28'h640_0000 && alpha_acq == 28'h0C0_0000,
          $sformatf("F: 100 and 12 codes at r 1.75: as written (%h %h)", beta_acq, alpha_acq));
    set_acq(28'h018_0000, 28'h001_8000);

    // ---- G. truncation ----
    @(negedge clk);
    acq_alpha = 28'd98305;
    trk_alpha = 28'd2049;
    #0.1;
    check(alpha_acq == 28'd172033, $sformatf("G: 98305 * 1.75 floored: %0d (172033)", alpha_acq));
    divide(1'b1, 5, 0, 14, 716, 448, 448, 716, 716, "G: kf 5");
    check(alpha_trk == 28'd5730, $sformatf("G: 2049 * 716 / 256 floored: %0d (5730)", alpha_trk));
    check(alpha_acq == 28'd274946, $sformatf("G: 98305 * 716 / 256 floored: %0d (274946)",
                                              alpha_acq));
    @(negedge clk);
    acq_alpha = 28'h001_8000;
    trk_alpha = RST_TRK_ALPHA;

    // ---- H. the source of kf ----
    divide(1'b0, 20, 12, 14, 298, 716, 716, 298, 298, "H: kf_ok 0: KF_PRESET 12");
    divide(1'b1, 20, 12, 14, 179, 298, 298, 179, 179, "H: kf_ok 1: the measured kf 20");
    @(negedge clk);
    kf_ok = 1'b0;
    kf_pre = 10'd0;
    edges(1);
    check(r == 12'd0 && gains_are(-1, -1),
          $sformatf("H: no measured kf and KF_PRESET 0: gains as written at once (r %0d)", r));
    divide(1'b0, 20, 12, 14, 298, -1, -1, 298, 298, "H: KF_PRESET 12 again");
    @(negedge clk);
    fine_ref = 10'd0;
    #0.1;
    check(gains_are(-1, -1), "H: FINE_REF 0: gains as written at once");
    edges(1);
    check(r == 12'd0, $sformatf("H: FINE_REF 0: r %0d (0)", r));

    // ---- I. saturation, the field clamp ----
    divide(1'b1, 1, 0, 1023, 4095, -1, -1, 4095, 4095, "I: 1023 / 1");
    check(beta_acq == 28'h17F_E800, $sformatf("I: 1.5 codes times 4095/256: 23.99 (%h)", beta_acq));
    @(negedge clk);
    trk_beta = 28'h900_0000;   // 144 codes: times 16 past the 28-bit field
    #0.1;
    check(beta_trk == 28'hFFF_FFFF, $sformatf("I: TRACK beta clamped (%h)", beta_trk));
    @(negedge clk);
    trk_beta = RST_TRK_BETA;

    // ---- J. the reset quotient ----
    @(negedge clk);
    rst_n = 1'b0;
    #0.5;
    check(r_i == 12'd448 && beta_acq_i == 28'h02A_0000 && alpha_acq_i == 28'h002_A000 &&
          beta_trk_i == times(trk_beta, 448),
          $sformatf("J: in reset: r %0d, ACQUIRE %h %h", r_i, beta_acq_i, alpha_acq_i));
    check(r == 12'd0 && gains_are(-1, -1), "J: the plain instance in reset: no scaling");
    @(negedge clk);
    rst_n = 1'b1;

    // ---- K. rufel_logic's preset start from reset ----
    // rst_n has risen after a negedge: count rising edges; the third is the first update
    late = 1'b0;
    @(posedge clk);   // edge 1
    @(posedge clk);   // edge 2: the synchroniser releases after it
    #0.1;
    check(fn_s == 8'd128 && fn_u == 8'd128, $sformatf("K: fn before the first update %0d %0d",
                                                     fn_s, fn_u));
    check(lg_s.u_pi.beta == 28'h02A_0000 && lg_s.u_pi.alpha == 28'h002_A000,
          $sformatf("K: FINE_CFG 14 | 8 << 16: the PI's ACQUIRE gains %h %h (2.625, 0.1640625)",
                    lg_s.u_pi.beta, lg_s.u_pi.alpha));
    check(lg_u.u_pi.beta == 28'h018_0000 && lg_u.u_pi.alpha == 28'h001_8000,
          $sformatf("K: FINE_CFG 0: the PI's ACQUIRE gains %h %h (1.5, 0.09375)",
                    lg_u.u_pi.beta, lg_u.u_pi.alpha));
    @(posedge clk);   // edge 3: the first update, late = 0
    #0.1;
    check(fn_s == 8'd130, $sformatf("K: scaled: fn %0d after the first update (130)", fn_s));
    check(fn_u == 8'd129, $sformatf("K: unscaled: fn %0d after the first update (129)", fn_u));
    check(lg_s.u_gear.acq_beta == 28'h02A_0000 && lg_s.u_gear.acq_alpha == 28'h002_A000 &&
          lg_u.u_gear.acq_beta == 28'h018_0000,
          "K: the gear shift takes the ACQUIRE gains the PI takes");
    addr = A_FINE_CFG;
    #0.1;
    check(rd_s == 32'h0008_000E && rd_u == 32'h0,
          $sformatf("K: FINE_CFG reads %h (0008000e) and %h (0)", rd_s, rd_u));
    addr = A_RB_FINE;
    #0.1;
    check(rd_s == {4'h0, 12'd448, 16'h0} && rd_u == 32'h0,
          $sformatf("K: RB_FINE reads %h (r 448, no kf measured) and %h", rd_s, rd_u));
    // a write of FINE_CFG (both instances): 14 | 7 << 16: r = 512 13 edges later
    @(negedge clk);
    addr = A_FINE_CFG;
    wdata = 32'h0007_000E;
    wr = 1'b1;
    @(posedge clk);
    #0.1;
    wr = 1'b0;
    edges(12);
    check(lg_u.u_bscale.r == 12'd0, $sformatf("K: 12 edges after the write r %0d (0)",
                                              lg_u.u_bscale.r));
    edges(1);
    check(lg_u.u_bscale.r == 12'd512 && lg_u.u_pi.beta == 28'h030_0000,
          $sformatf("K: 13 edges after the write r %0d (512), PI beta %h (3.0)",
                    lg_u.u_bscale.r, lg_u.u_pi.beta));
    check(lg_u.u_gear.acq_beta == 28'h030_0000 && lg_u.u_gear.acq_alpha == 28'h003_0000,
          "K: after the write the gear shift takes the ACQUIRE gains times 2");
    // ---- L. the wrapper's FINE_CFG parameter ----
    check(cs_k.u_logic.fine_ref == 10'd14 && cs_k.u_logic.kf_pre == 10'd8 &&
          cs_k.u_logic.u_bscale.r == 12'd448 && cs_k.u_logic.beta_acq == 28'h02A_0000,
          $sformatf("L: rufel_cosim FINE_CFG 0008000e: FINE_REF %0d, KF_PRESET %0d, r %0d",
                    cs_k.u_logic.fine_ref, cs_k.u_logic.kf_pre, cs_k.u_logic.u_bscale.r));
    report("bscale", 0);
  end

  initial begin
    #100000;
    $display("FAIL: time-out");
    report("bscale", 1);
  end

endmodule
