// Lawdiv chain: Miller divider, test mux, three static stages, converters and
// the first stage's quadrature outputs

`timescale 1ps / 1fs

// Icarus cannot hand a string-typed parameter on to an instance, so the file
// path is an untyped parameter here and in the Miller model.
module lawdiv_model #(
    parameter PARAMS = "",
    parameter real VDDL = 1.2
) (
    input  logic rf,
    input  real  pin_dbm,
    input  logic tclk,
    input  logic test_en,
    input  logic iq_en,
    output logic div_out,
    output logic tclk_out,
    output real  div_out_v,
    output real  tclk_out_v,
    output logic i,
    output logic q
);

  logic miller_out;
  logic clk1, clk2, clk3, clk4;
  logic slave1;
  real quadrature_deg;

  miller_model #(.PARAMS(PARAMS)) core (
      .rf(rf),
      .pin_dbm(pin_dbm),
      .out(miller_out),
      .quadrature_deg(quadrature_deg)
  );

  mux_model mux (
      .test_en(test_en),
      .tclk(tclk),
      .miller(miller_out),
      .out(clk1)
  );

  div2_model div1 (.in(clk1), .phase_deg(quadrature_deg), .out(clk2), .slave(slave1));
  div2_model div2 (.in(clk2), .phase_deg(90.0), .out(clk3), .slave());
  div2_model div3 (.in(clk3), .phase_deg(90.0), .out(clk4), .slave());

  // quadrature outputs
  assign i = iq_en & clk2;
  assign q = iq_en & slave1;

  c2mos_model #(.VDDL(VDDL)) div_converter (
      .in(clk4),
      .out(div_out),
      .volts(div_out_v)
  );

  c2mos_model #(.VDDL(VDDL)) tclk_converter (
      .in(tclk),
      .out(tclk_out),
      .volts(tclk_out_v)
  );

endmodule
