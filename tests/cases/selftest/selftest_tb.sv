// Testbench for selftest. Plusargs pick the div_clk case: +divide=N (0 holds it
// low), +free for a free-running chain, +test_en_low to leave test mode off.

`timescale 1ns / 1ps

module selftest_tb;

  logic tclk = 1'b0;
  logic div_clk = 1'b0;
  logic test_en = 1'b1;
  logic rst_n = 1'b1;
  wire st_done;
  wire st_pass;

  int divide = 8;
  bit free_running = 0;
  bit reset_seen = 0;
  int unknown_samples = 0;
  int high_without_test = 0;

  selftest dut (
      .tclk(tclk),
      .div_clk(div_clk),
      .test_en(test_en),
      .rst_n(rst_n),
      .st_done(st_done),
      .st_pass(st_pass)
  );

  // 200 MHz tester clock
  always #2.5 tclk = ~tclk;

  // divided clock
  // It lags tclk by 1.3 ns, about what the chain and the converter add, so
  // its edges never coincide with the tester clock edges.
  int tclk_edges = 0;
  always @(posedge tclk)
    if (divide > 0 && !free_running) begin
      tclk_edges <= (tclk_edges + 1) % divide;
      if (tclk_edges == 0) div_clk <= #1.3 1'b1;
      if (tclk_edges == divide / 2) div_clk <= #1.3 1'b0;
    end

  // free-running chain at 1.625 GHz
  initial begin
    #0.1;
    if (free_running) forever #0.3077 div_clk = ~div_clk;
  end

  // output checks
  always @(negedge tclk)
    if (reset_seen) begin
      if ($isunknown(st_done) || $isunknown(st_pass)) unknown_samples++;
      if (!test_en && (st_done !== 1'b0 || st_pass !== 1'b0)) high_without_test++;
    end

  initial begin
    void'($value$plusargs("divide=%d", divide));
    free_running = $test$plusargs("free");
    if ($test$plusargs("test_en_low")) test_en = 1'b0;

    // reset asserted after time zero, so every process sees its edge
    #1 rst_n = 1'b0;
    reset_seen = 1;
    #16.1 rst_n = 1'b1;

    fork
      wait (st_done === 1'b1);
      #2000;
    join_any
    #20;
    $display("selftest done=%0d pass=%0d count=%0d unknown=%0d high_without_test=%0d", st_done, st_pass, dut.count,
             unknown_samples, high_without_test);
    $finish;
  end

endmodule
