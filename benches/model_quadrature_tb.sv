// Quadrature outputs of the model chain against the input, enabled and held

`timescale 1ps / 1fs

module model_quadrature_tb;

  // in input periods
  localparam int SETTLE_PERIODS = 64;
  localparam int JUDGED_PERIODS = 256;

  // edge records
  localparam int MOST_EDGES = JUDGED_PERIODS;
  localparam int I_RISE = 0;
  localparam int I_FALL = 1;
  localparam int Q_RISE = 2;
  localparam int Q_FALL = 3;

  logic rf = 1'b0;
  logic iq_en = 1'b0;
  real fin_ghz = 20.0;
  real pin_dbm = 2.0;
  logic div_out;
  logic tclk_out;
  real div_out_v;
  real tclk_out_v;
  logic i;
  logic q;

  lawdiv_model chain (
      .rf(rf),
      .pin_dbm(pin_dbm),
      .tclk(1'b0),
      .test_en(1'b0),
      .iq_en(iq_en),
      .div_out(div_out),
      .tclk_out(tclk_out),
      .div_out_v(div_out_v),
      .tclk_out_v(tclk_out_v),
      .i(i),
      .q(q)
  );

  // input clock
  always #(500.0 / fin_ghz) rf = ~rf;

  // records of a window
  bit judged = 0;
  int rf_edges = 0;
  int high_samples;
  int unknown_samples;
  int marks[$];
  realtime times[4][MOST_EDGES];
  int counts[4];

  always @(rf) begin
    if (rf) rf_edges++;
    if (judged) begin
      if ((^{i, q}) === 1'bx) unknown_samples++;
      else if (i || q) high_samples++;
    end
  end

  always @(posedge div_out) if (judged) marks.push_back(rf_edges);
  always @(posedge i) if (judged) note(I_RISE);
  always @(negedge i) if (judged) note(I_FALL);
  always @(posedge q) if (judged) note(Q_RISE);
  always @(negedge q) if (judged) note(Q_FALL);

  // Icarus 13 crashes on queues handed to a function, so the edge times are
  // kept in fixed arrays.
  function automatic void note(input int kind);
    if (counts[kind] == MOST_EDGES) $fatal(1, "model_quadrature_tb: more than %0d edges of one kind", MOST_EDGES);
    times[kind][counts[kind]] = $realtime;
    counts[kind]++;
  endfunction

  // figures
  // A figure without edges to measure is printed as nan.
  function automatic void report(input string name, input real low, input real high, input int count);
    if (count <= 0) begin
      $display("%s_min = nan", name);
      $display("%s_max = nan", name);
    end else begin
      $display("%s_min = %.4f", name, low);
      $display("%s_max = %.4f", name, high);
    end
  endfunction

  function automatic void report_periods(input string name, input int kind);
    real low = 1.0e9, high = -1.0e9, periods;
    for (int k = 1; k < counts[kind]; k++) begin
      periods = (times[kind][k] - times[kind][k-1]) * fin_ghz / 1000.0;
      if (periods < low) low = periods;
      if (periods > high) high = periods;
    end
    report(name, low, high, counts[kind] - 1);
  endfunction

  // Each Q edge is paired with the last I edge of the same sense at or before
  // it, and its lag is given in degrees of the mean I period.
  task automatic add_lags(input int i_kind, input int q_kind, input real i_period, inout real low, inout real high,
                          inout int count);
    int k = -1;
    real lag;
    for (int n = 0; n < counts[q_kind]; n++) begin
      while (k + 1 < counts[i_kind] && times[i_kind][k+1] <= times[q_kind][n]) k++;
      if (k >= 0) begin
        lag = 360.0 * (times[q_kind][n] - times[i_kind][k]) / i_period;
        if (lag < low) low = lag;
        if (lag > high) high = lag;
        count++;
      end
    end
  endtask

  // one window
  task automatic window(input string name);
    real low = 1.0e9, high = -1.0e9, i_period;
    int count = 0, ratio_low = 1 << 30, ratio_high = -1;

    marks.delete();
    for (int kind = 0; kind < 4; kind++) counts[kind] = 0;
    high_samples = 0;
    unknown_samples = 0;
    judged = 1;
    repeat (JUDGED_PERIODS) @(posedge rf);
    judged = 0;

    $display("%s_i_edges = %0d", name, counts[I_RISE] + counts[I_FALL]);
    $display("%s_q_edges = %0d", name, counts[Q_RISE] + counts[Q_FALL]);
    $display("%s_high_samples = %0d", name, high_samples);
    $display("%s_unknown_samples = %0d", name, unknown_samples);
    report_periods({name, "_i_period"}, I_RISE);
    report_periods({name, "_q_period"}, Q_RISE);

    i_period = counts[I_RISE] > 1 ? (times[I_RISE][counts[I_RISE]-1] - times[I_RISE][0]) / (counts[I_RISE] - 1) : 0.0;
    if (i_period > 0.0) begin
      add_lags(I_RISE, Q_RISE, i_period, low, high, count);
      add_lags(I_FALL, Q_FALL, i_period, low, high, count);
    end
    report({name, "_lag_deg"}, low, high, count);

    for (int k = 1; k < marks.size(); k++) begin
      if (marks[k] - marks[k-1] < ratio_low) ratio_low = marks[k] - marks[k-1];
      if (marks[k] - marks[k-1] > ratio_high) ratio_high = marks[k] - marks[k-1];
    end
    report({name, "_ratio"}, ratio_low, ratio_high, marks.size() - 1);
  endtask

  // held from the start, enabled, then dropped between input edges
  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_quadrature_tb: no +params=FILE");
    void'($value$plusargs("fin=%f", fin_ghz));

    repeat (SETTLE_PERIODS) @(posedge rf);
    window("off");

    @(negedge rf) iq_en = 1'b1;
    repeat (SETTLE_PERIODS) @(posedge rf);
    window("on");

    @(negedge rf) iq_en = 1'b0;
    @(posedge rf);
    window("dropped");
    $finish;
  end

endmodule
