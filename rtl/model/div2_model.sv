// Static divide-by-2 stage. The output is the master latch's view and toggles a
// stage delay after every rising input edge. The slave view follows the output
// later by phase_deg of the output period, which the stage takes from its own
// last input period, so that 90 degrees puts it half an input period behind.

`timescale 1ps / 1fs

module div2_model #(
    parameter real DELAY_PS = 25.0
) (
    input  logic in,
    input  real  phase_deg,
    output logic out,
    output logic slave
);

  // The state toggles at once and the output follows after the stage delay, so
  // an input faster than the delay still divides. The delay keeps div_out off
  // the tclk_out edges in test mode, as in the transistor chain, and is a round
  // figure, not a measured one.
  logic state = 1'b0;
  realtime last_edge = -1.0;
  realtime last_period = 0.0;
  realtime period;

  initial begin
    out = 1'b0;
    slave = 1'b0;
  end

  always @(posedge in) begin
    state = ~state;
    out <= #(DELAY_PS) state;

    // slave view
    // The slave holds on the first two edges and on an edge that ends a pause,
    // where the period is more than twice the one before. A lag taken from such
    // a period would land after the edges that follow and invert the view.
    if (last_edge >= 0.0) begin
      period = $realtime - last_edge;
      if (last_period > 0.0 && period <= 2.0 * last_period)
        slave <= #(DELAY_PS + period * phase_deg / 180.0) state;
      last_period = period;
    end
    last_edge = $realtime;
  end

endmodule
