// CML-to-CMOS converter: a logic copy and its voltage on the VDDL rail

`timescale 1ps / 1fs

module c2mos_model #(
    parameter real VDDL = 1.2
) (
    input  logic in,
    output logic out,
    output real  volts
);

  assign out = in;
  assign volts = (in === 1'b1) ? VDDL : 0.0;

endmodule
