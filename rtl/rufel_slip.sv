// RUFEL divider slips for the phase capture (clk_ref domain, rising edge).
//
// After a relock (or the band search) the loop starts from any phase, up to half a
// reference period (2 ns, 8 to 12 DCO periods) off, and the PI pulls it in by frequency.
// Where the channel sits off mid-scale of a slow fine range the integrator reaches its rail
// and the pull is the range left on that side: at 0.25 of the typical fine step (85 MHz of
// range, the channel 0.5 % = 26 MHz off mid-scale) about 16 MHz, 12 ps a reference cycle,
// 150 cycles for 1.8 ns (the closed-loop bench's relock_slow case). A divider slip moves
// the feedback edge by one DCO period at once: one divide ratio one lower (the edge comes a
// period earlier) or one higher (later); the MASH and the DTC code are untouched
// (rufel_divctl applies it and keeps the ratio within 15..25).
//
// Rule, while en (the gear's capture stage 0 after a cold start or a relock): a slip when
// the integrator is at a rail (rail: it clipped on the last update) and the last R = 4
// decisions were equal, counted only after H = 6 updates have passed since the last slip
// (its edge comes back as a decision about 4 cycles later: two synchroniser flops on div_r,
// the ratio's latency, the DTC and the detector's retiming). late = 1 (the DTC edge lags
// the reference) lowers the ratio. The rail condition keeps the rule out of the capture's
// own swing (up to about 250 ps at the slow fine step, with runs of up to about 5 railed
// decisions), where a period's jump would only add to the swing; a pull-in at a rail gives
// runs of 100 and more. With a slip every 11 cycles at best, 1.8 ns takes about 100 cycles
// less than the rail's pull alone. (Bursts of 2 and 4 slips, halved on a reversal, and a
// rule without the rail condition were tried and dropped: doc/failures.md.)
// Outputs: dn_g, up_g: 3-bit gray counts of the slips asked for (one bit changes an edge, so
// rufel_divctl's synchronisers read them safely at any phase of div_r); they only count up,
// at most one step every H + R updates, well within one count between two div_r edges.
// !en: hold-off and run cleared (the counts are kept). Reset: counts 0, idle.
`timescale 1ns / 1ps

module rufel_slip #(
    parameter int R = 4,     // equal railed decisions that make a slip
    parameter int H = 6      // updates after a slip before decisions count again
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       update,   // a PI update this cycle, on late
    input  logic       late,
    input  logic       rail,     // the integrator clipped on its last update
    output logic [2:0] dn_g,     // gray count: ratio one lower
    output logic [2:0] up_g      // gray count: ratio one higher
);

  logic [2:0] dn_b, up_b;      // the counts in binary
  logic [3:0] hold;            // updates of hold-off left
  logic [3:0] run;             // equal railed decisions in a row
  logic       last;            // the decision before this one

  assign dn_g = dn_b ^ (dn_b >> 1);
  assign up_g = up_b ^ (up_b >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dn_b <= '0;
      up_b <= '0;
      hold <= '0;
      run  <= '0;
      last <= 1'b0;
    end else if (!en) begin
      hold <= '0;
      run  <= '0;
    end else if (update) begin
      last <= late;
      if (hold != 4'd0) begin
        hold <= hold - 4'd1;
        run  <= '0;
      end else if (!rail) begin
        run  <= '0;
      end else if ((run != 4'd0) && (late != last)) begin
        run  <= 4'd1;
      end else if (32'(run) + 1 >= R) begin
        // R equal decisions at a rail: one slip that way
        if (late) dn_b <= dn_b + 3'd1;
        else      up_b <= up_b + 3'd1;
        hold <= 4'(H);
        run  <= '0;
      end else begin
        run  <= run + 4'd1;
      end
    end
  end

endmodule
