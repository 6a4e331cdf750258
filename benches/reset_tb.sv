// Reset test of the self-test logic over several input states

`timescale 1ns / 1ps

module reset_tb;

  localparam int STATES = 4;
  // tclk periods after release, past the verdict near period 179
  localparam int RUN_PERIODS = 220;

  logic tclk = 1'b0;
  logic rst_n = 1'b1;
  logic reset_seen = 1'b0;
  logic divided = 1'b0;
  logic free_running = 1'b0;
  wire [STATES-1:0] test_en = 4'b1110;
  wire [STATES-1:0] div_clk = {free_running, 1'b0, divided, divided};
  wire [STATES-1:0] st_done;
  wire [STATES-1:0] st_pass;
  string names[STATES];
  int samples[STATES];
  int unknown[STATES];

  for (genvar i = 0; i < STATES; i++) begin : state
    selftest dut (
        .tclk(tclk),
        .div_clk(div_clk[i]),
        .test_en(test_en[i]),
        .rst_n(rst_n),
        .st_done(st_done[i]),
        .st_pass(st_pass[i])
    );
  end

  // 200 MHz tester clock
  always #2.5 tclk = ~tclk;

  // tclk / 8, lagging by 1.3 ns as through the chain
  int tclk_edges = 0;
  always @(posedge tclk) begin
    tclk_edges = (tclk_edges + 1) % 8;
    if (tclk_edges == 0) divided <= #1.3 1'b1;
    if (tclk_edges == 4) divided <= #1.3 1'b0;
  end

  // free-running chain near 1.625 GHz
  initial begin
    #0.1;
    forever #0.3077 free_running = ~free_running;
  end

  // output checks
  // Outputs are sampled at every falling tclk edge and whenever they change,
  // from the moment reset is asserted. Each bit is tested on its own, because
  // Icarus reports a concatenation of indexed bits as unknown.
  task automatic check();
    for (int i = 0; i < STATES; i++) begin
      samples[i]++;
      if ($isunknown(st_done[i]) || $isunknown(st_pass[i])) unknown[i]++;
    end
  endtask

  always @(negedge tclk) if (reset_seen) check();
  always @(st_done or st_pass) if (reset_seen) check();

  // reset from power-up
  // Reset is asserted after time zero, so that every flip-flop sees its edge.
  initial begin
    int total;

    names[0] = "test_en_low";
    names[1] = "dividing";
    names[2] = "stopped";
    names[3] = "free_running";

    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #16.1 rst_n = 1'b1;
    repeat (RUN_PERIODS) @(posedge tclk);

    total = 0;
    for (int i = 0; i < STATES; i++) begin
      if (samples[i] == 0) $fatal(1, "reset_tb: no samples in state %s", names[i]);
      $display("%-14s samples %4d unknown %0d done %b pass %b", names[i], samples[i], unknown[i], st_done[i], st_pass[i]);
      total += unknown[i];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
