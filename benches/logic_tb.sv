// Self-checking testbench of the self-test logic in test mode, through the model chain

`timescale 1ns / 1fs

typedef enum int {
  NO_MUX_CLOCK,
  FREE_FIRST_STAGE,
  DIVIDE_BY_7,
  DIVIDE_BY_9,
  STOPPED
} chain_fault_t;

typedef enum int {
  UNDISTURBED,
  RESET_DROPPED,
  TEST_EN_DROPPED,
  NORMAL_MODE
} sequence_t;

// stand-ins for broken blocks

// first stage running on its own at 13 GHz, so div_out runs near 1.625 GHz
module free_running_div2 #(
    parameter real HALF_PERIOD_NS = 0.5 / 13.0
) (
    input  logic in,
    output logic out
);
  initial begin
    out = 1'b0;
    forever #(HALF_PERIOD_NS) out = ~out;
  end
endmodule

// three stages replaced by a counter, with their delay
module divide_by #(
    parameter int RATIO = 7,
    parameter real DELAY_NS = 0.075
) (
    input  logic in,
    output logic out
);
  int count = 0;

  initial out = 1'b0;

  always @(posedge in) begin
    count = (count + 1) % RATIO;
    out <= #(DELAY_NS) (count < RATIO / 2);
  end
endmodule

// chain with one broken block
// The bench drives rf quiet in every case, so the Miller output is held low.
module faulty_chain #(
    parameter chain_fault_t FAULT = STOPPED
) (
    input  logic tclk,
    input  logic test_en,
    output logic div_out
);
  logic clk1, clk2, clk3, clk4;

  if (FAULT == NO_MUX_CLOCK) begin : silent_mux
    assign clk1 = 1'b0;
  end else begin : mux
    mux_model mux (.test_en(test_en), .tclk(tclk), .miller(1'b0), .out(clk1));
  end

  if (FAULT == DIVIDE_BY_7 || FAULT == DIVIDE_BY_9) begin : wrong_ratio
    divide_by #(.RATIO(FAULT == DIVIDE_BY_7 ? 7 : 9)) stages (.in(clk1), .out(clk4));
  end else begin : stages
    if (FAULT == FREE_FIRST_STAGE) free_running_div2 div1 (.in(clk1), .out(clk2));
    else div2_model div1 (.in(clk1), .phase_deg(90.0), .out(clk2), .slave());
    if (FAULT == STOPPED) assign clk3 = 1'b0;
    else div2_model div2 (.in(clk2), .phase_deg(90.0), .out(clk3), .slave());
    div2_model div3 (.in(clk3), .phase_deg(90.0), .out(clk4), .slave());
  end

  c2mos_model converter (.in(clk4), .out(div_out), .volts());
endmodule

module logic_tb;

  // tclk periods, as in the logic
  localparam int SETTLE = 16;
  localparam int WINDOW = 128;
  localparam int VERDICT_LIMIT = 400;

  logic tclk = 1'b0;
  logic test_en = 1'b0;
  logic rst_n = 1'b0;
  real quiet_dbm = -100.0;
  int chain = 0;
  logic [5:0] div_outs;
  logic tclk_out;
  logic div_clk;
  real div_out_v;
  real tclk_out_v;
  wire st_done;
  wire st_pass;

  // 200 MHz tester clock
  always #2.5 tclk = ~tclk;

  // chains: the model, then the broken ones
  lawdiv_model healthy (
      .rf(1'b0),
      .pin_dbm(quiet_dbm),
      .tclk(tclk),
      .test_en(test_en),
      .iq_en(1'b0),
      .div_out(div_outs[0]),
      .tclk_out(tclk_out),
      .div_out_v(div_out_v),
      .tclk_out_v(tclk_out_v),
      .i(),
      .q()
  );

  faulty_chain #(.FAULT(NO_MUX_CLOCK)) no_mux_clock (.tclk(tclk), .test_en(test_en), .div_out(div_outs[1]));
  faulty_chain #(.FAULT(FREE_FIRST_STAGE)) free_first_stage (.tclk(tclk), .test_en(test_en), .div_out(div_outs[2]));
  faulty_chain #(.FAULT(DIVIDE_BY_7)) divide_by_7 (.tclk(tclk), .test_en(test_en), .div_out(div_outs[3]));
  faulty_chain #(.FAULT(DIVIDE_BY_9)) divide_by_9 (.tclk(tclk), .test_en(test_en), .div_out(div_outs[4]));
  faulty_chain #(.FAULT(STOPPED)) stopped (.tclk(tclk), .test_en(test_en), .div_out(div_outs[5]));

  assign div_clk = div_outs[chain];

  selftest dut (
      .tclk(tclk_out),
      .div_clk(div_clk),
      .test_en(test_en),
      .rst_n(rst_n),
      .st_done(st_done),
      .st_pass(st_pass)
  );

  // one case
  // Every case starts in normal mode, enters test mode with a tester edge and
  // releases reset halfway between two edges, as the testmode deck does. A
  // verdict is only taken from a full window after the last release, so one
  // that comes sooner is reported as early.
  int failures = 0;

  task automatic run_case(input string name, input int selected, input string expected, input sequence_t steps);
    int periods;
    string seen;

    chain = selected;
    test_en = 1'b0;
    rst_n = 1'b0;
    repeat (8) @(posedge tclk);

    if (steps != NORMAL_MODE) test_en = 1'b1;
    repeat (2) @(posedge tclk);
    #2.5 rst_n = 1'b1;

    // drop in the middle of the window
    if (steps == RESET_DROPPED || steps == TEST_EN_DROPPED) begin
      repeat (SETTLE + WINDOW / 2) @(posedge tclk);
      #1.0;
      if (steps == RESET_DROPPED) rst_n = 1'b0;
      else test_en = 1'b0;
      repeat (3) @(posedge tclk);
      #2.5;
      if (steps == RESET_DROPPED) rst_n = 1'b1;
      else test_en = 1'b1;
    end

    // verdict
    periods = 0;
    while (st_done !== 1'b1 && periods < VERDICT_LIMIT) begin
      @(posedge tclk);
      periods++;
    end
    if (st_done !== 1'b1) seen = "none";
    else seen = st_pass === 1'b1 ? "pass" : st_pass === 1'b0 ? "fail" : "unknown";
    if (st_done === 1'b1 && periods < SETTLE + WINDOW) seen = {"early ", seen};

    if (seen != expected) failures++;
    $display("%-18s expected %-6s seen %-12s count %2d  %s", name, expected, seen, dut.count,
             seen == expected ? "pass" : "fail");
  endtask

  initial begin
    run_case("healthy", 0, "pass", UNDISTURBED);
    run_case("no_mux_clock", 1, "fail", UNDISTURBED);
    run_case("free_first_stage", 2, "fail", UNDISTURBED);
    run_case("divide_by_7", 3, "fail", UNDISTURBED);
    run_case("divide_by_9", 4, "fail", UNDISTURBED);
    run_case("stopped", 5, "fail", UNDISTURBED);
    run_case("reset_dropped", 0, "pass", RESET_DROPPED);
    run_case("test_en_dropped", 0, "pass", TEST_EN_DROPPED);
    run_case("normal_mode", 0, "none", NORMAL_MODE);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
