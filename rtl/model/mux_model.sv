// Test mux: the tester clock in test mode, the Miller output otherwise

`timescale 1ps / 1fs

module mux_model (
    input  logic test_en,
    input  logic tclk,
    input  logic miller,
    output logic out
);

  assign out = test_en ? tclk : miller;

endmodule
