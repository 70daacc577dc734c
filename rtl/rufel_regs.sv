// RUFEL register block (clk_ref domain). The address map is in the header of rufel_pkg.
// Writes take wdata on the rising edge of clk_ref when wr = 1, with the FCW integer part
// clamped to 16..24 and g to G_MIN..G_MAX; rdata is a combinational read of addr.
// fcw_wr is high for the cycle after an FCW write (the sequencer's relock request). The IRQ
// register's flags are set by the event pulses (ev[5:0]: lock rose, lock lost, band_fail,
// cal_fail, a relock past its budget, a fallback or relock the logic started by itself) and cleared by writing 1 (an event on the same edge wins); irq = CTRL.irq_en and
// any flag, registered.
// The reset values are parameters (*_RST, defaults the RST_* constants of rufel_pkg); FCW_RST
// and G_RST go through the same clamps as a write, so a register never holds what a write
// could not give it.
`timescale 1ns / 1ps

module rufel_regs
  import rufel_pkg::*;
#(
    parameter logic [GW-1:0] G_MIN = G_MIN_Q,
    parameter logic [GW-1:0] G_MAX = G_MAX_Q,
    // reset values, in the register formats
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
    input  logic          clk,
    input  logic          rst_n,
    input  logic [4:0]    addr,
    input  logic [31:0]   wdata,
    input  logic          wr,
    output logic [31:0]   rdata,
    // register values
    output logic [5:0]    ctrl,
    output logic [20:0]   fcw,
    output logic [5:0]    band,
    output logic [IW-1:0] preset_int,
    output logic [GW-1:0] g,
    output logic [IW-1:0] acq_beta,
    output logic [IW-1:0] acq_alpha,
    output logic [IW-1:0] trk_beta,
    output logic [IW-1:0] trk_alpha,
    output logic [15:0]   acq_cycles,
    output logic [31:0]   lms_cfg,
    output logic [31:0]   lock_cfg,
    output logic [31:0]   seq_cfg,
    output logic [9:0]    fine_ref,
    output logic [9:0]    kf_pre,      // FINE_CFG's KF_PRESET
    output logic [31:0]   relock_cfg,
    output logic [31:0]   preset_law,
    output logic          fcw_wr,
    // events, irq
    input  logic [5:0]    ev,
    output logic          irq,
    // status and readback
    input  logic [26:0]   status,
    input  logic [5:0]    rb_found,
    input  logic [9:0]    rb_count,
    input  logic [9:0]    rb_slope,
    input  logic [9:0]    rb_kf,
    input  logic [11:0]   rb_r,
    input  logic [5:0]    rb_bd,
    input  logic [7:0]    rb_fn,
    input  logic [IW-1:0] rb_int,
    input  logic [GW-1:0] rb_g
);

  logic [5:0] irq_f;

  // Reset values of FCW and g after the write-side clamps.
  localparam logic [4:0] FCW_INT_R = (FCW_RST[20:16] < FCW_INT_MIN) ? FCW_INT_MIN
                                   : (FCW_RST[20:16] > FCW_INT_MAX) ? FCW_INT_MAX
                                   : FCW_RST[20:16];
  localparam logic [20:0]   FCW_R = {FCW_INT_R, FCW_RST[15:0]};
  localparam logic [GW-1:0] G_R   = (G_RST < G_MIN) ? G_MIN : (G_RST > G_MAX) ? G_MAX : G_RST;

  // Write-side clamps.
  logic [4:0]    w_int;
  logic [GW-1:0] w_g;
  assign w_int = (wdata[20:16] < FCW_INT_MIN) ? FCW_INT_MIN
               : (wdata[20:16] > FCW_INT_MAX) ? FCW_INT_MAX : wdata[20:16];
  assign w_g   = (wdata[GW-1:0] < G_MIN) ? G_MIN
               : (wdata[GW-1:0] > G_MAX) ? G_MAX : wdata[GW-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl       <= CTRL_RST;
      fcw        <= FCW_R;
      band       <= BAND_RST;
      preset_int <= PRESET_INT_RST;
      g          <= G_R;
      acq_beta   <= ACQ_BETA_RST;
      acq_alpha  <= ACQ_ALPHA_RST;
      trk_beta   <= TRK_BETA_RST;
      trk_alpha  <= TRK_ALPHA_RST;
      acq_cycles <= ACQ_CYCLES_RST;
      lms_cfg    <= LMS_CFG_RST;
      lock_cfg   <= LOCK_CFG_RST;
      seq_cfg    <= SEQ_CFG_RST;
      fine_ref   <= FINE_REF_RST;
      kf_pre     <= KF_PRESET_RST;
      relock_cfg <= RELOCK_CFG_RST;
      preset_law <= PRESET_LAW_RST;
      fcw_wr     <= 1'b0;
      irq_f      <= 6'h0;
      irq        <= 1'b0;
    end else begin
      fcw_wr <= wr && (addr == A_FCW);
      irq_f  <= (irq_f & ~((wr && (addr == A_IRQ)) ? wdata[5:0] : 6'h0)) | ev;
      irq    <= ctrl[C_IRQ_EN] && (|irq_f);
      if (wr) begin
      case (addr)
        A_CTRL:       ctrl       <= wdata[5:0];
        A_FCW:        fcw        <= {w_int, wdata[15:0]};
        A_BAND:       band       <= wdata[5:0];
        A_PRESET_INT: preset_int <= wdata[IW-1:0];
        A_G:          g          <= w_g;
        A_ACQ_BETA:   acq_beta   <= wdata[IW-1:0];
        A_ACQ_ALPHA:  acq_alpha  <= wdata[IW-1:0];
        A_TRK_BETA:   trk_beta   <= wdata[IW-1:0];
        A_TRK_ALPHA:  trk_alpha  <= wdata[IW-1:0];
        A_ACQ_CYCLES: acq_cycles <= wdata[15:0];
        A_LMS_CFG:    lms_cfg    <= wdata;
        A_LOCK_CFG:   lock_cfg   <= wdata;
        A_SEQ_CFG:    seq_cfg    <= wdata;
        A_RELOCK_CFG: relock_cfg <= wdata;
        A_PRESET_LAW: preset_law <= {6'h0, wdata[25:16], 6'h0, wdata[9:0]};
        A_FINE_CFG: begin
          fine_ref <= wdata[9:0];
          kf_pre   <= wdata[25:16];
        end
        default: ;  // RO, W1C or unmapped: ignored here
      endcase
      end
    end
  end

  always_comb begin
    rdata = 32'h0;
    case (addr)
      A_ID:         rdata = ID_VALUE;
      A_CTRL:       rdata = {26'h0, ctrl};
      A_FCW:        rdata = {11'h0, fcw};
      A_BAND:       rdata = {26'h0, band};
      A_PRESET_INT: rdata = {4'h0, preset_int};
      A_G:          rdata = {16'h0, g};
      A_ACQ_BETA:   rdata = {4'h0, acq_beta};
      A_ACQ_ALPHA:  rdata = {4'h0, acq_alpha};
      A_TRK_BETA:   rdata = {4'h0, trk_beta};
      A_TRK_ALPHA:  rdata = {4'h0, trk_alpha};
      A_ACQ_CYCLES: rdata = {16'h0, acq_cycles};
      A_LMS_CFG:    rdata = lms_cfg;
      A_LOCK_CFG:   rdata = lock_cfg;
      A_SEQ_CFG:    rdata = seq_cfg;
      A_IRQ:        rdata = {26'h0, irq_f};
      A_FINE_CFG:   rdata = {6'h0, kf_pre, 6'h0, fine_ref};
      A_STATUS:     rdata = {5'h0, status};
      A_RELOCK_CFG: rdata = relock_cfg;
      A_PRESET_LAW: rdata = preset_law;
      A_RB_CODES:   rdata = {16'h0, rb_fn, 2'b00, rb_bd};
      A_RB_INT:     rdata = {4'h0, rb_int};
      A_RB_G:       rdata = {16'h0, rb_g};
      A_RB_SEARCH:  rdata = {6'h0, rb_count, 10'h0, rb_found};
      A_RB_SLOPE:   rdata = {22'h0, rb_slope};
      A_RB_FINE:    rdata = {4'h0, rb_r, 6'h0, rb_kf};
      default:      rdata = 32'h0;
    endcase
  end

endmodule
