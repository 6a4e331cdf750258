// Static divide-by-2 stage

`timescale 1ps / 1fs

module div2_model #(
    parameter real DELAY_PS = 25.0
) (
    input  logic in,
    output logic out
);

  // The state toggles at once and the output follows after the stage delay, so
  // an input faster than the delay still divides. The delay keeps div_out off
  // the tclk_out edges in test mode, as in the transistor chain, and is a round
  // figure, not a measured one.
  logic state = 1'b0;

  initial out = 1'b0;

  always @(posedge in) begin
    state = ~state;
    out <= #(DELAY_PS) state;
  end

endmodule
