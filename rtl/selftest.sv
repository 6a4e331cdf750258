// Test-mode edge counter. After 16 tclk periods of settling it opens a window
// of 128 tclk periods, and a counter clocked by div_clk itself counts the
// div_clk rising edges inside it. Once the window has closed and the count has
// stopped, the count is compared in the tclk domain, and st_pass is asserted
// with st_done when it lies within one edge of 16.

`timescale 1ns / 1ps

module selftest (
    input  logic tclk,
    input  logic div_clk,
    input  logic test_en,
    input  logic rst_n,
    output logic st_done,
    output logic st_pass
);

  localparam int SETTLE = 16;
  localparam int WINDOW = 128;
  localparam int DRAIN = 32;
  localparam int EXPECTED = 16;
  localparam int COUNT_BITS = 6;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

  logic arst_n;
  assign arst_n = rst_n & test_en;

  // reset release per domain
  logic [1:0] tclk_reset_sync;
  logic [1:0] div_reset_sync;
  logic tclk_rst_n;
  logic div_rst_n;

  always_ff @(posedge tclk or negedge arst_n)
    if (!arst_n) tclk_reset_sync <= '0;
    else tclk_reset_sync <= {tclk_reset_sync[0], 1'b1};

  always_ff @(posedge div_clk or negedge arst_n)
    if (!arst_n) div_reset_sync <= '0;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign tclk_rst_n = tclk_reset_sync[1];
  assign div_rst_n  = div_reset_sync[1];

  // sequence in tclk periods
  logic [7:0] period;
  logic window;
  logic finished;

  always_ff @(posedge tclk or negedge tclk_rst_n)
    if (!tclk_rst_n) begin
      period <= '0;
      window <= 1'b0;
    end else if (!finished) begin
      period <= period + 1'b1;
      window <= (period >= SETTLE) && (period < SETTLE + WINDOW);
    end

  assign finished = (period == SETTLE + WINDOW + DRAIN);

  // window into the div_clk domain
  logic [1:0] window_sync;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) window_sync <= '0;
    else window_sync <= {window_sync[0], window};

  // edge count, saturating
  // A free-running chain gives about 1000 edges in the window, so the counter
  // sticks at its top value instead of wrapping back into the passing band.
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) count <= '0;
    else if (window_sync[1] && count != COUNT_FULL) count <= count + 1'b1;

  // verdict
  // The count is taken into the tclk domain DRAIN periods after the window has
  // closed. By then the synchroniser has shut the counter for any div_clk
  // faster than about 12 MHz, so the bus is static when it is sampled.
  always_ff @(posedge tclk or negedge tclk_rst_n)
    if (!tclk_rst_n) begin
      st_done <= 1'b0;
      st_pass <= 1'b0;
    end else if (finished && !st_done) begin
      st_done <= 1'b1;
      st_pass <= (count >= EXPECTED - 1) && (count <= EXPECTED + 1);
    end

endmodule
