// Division of the model chain against input frequency and level

`timescale 1ps / 1fs

module model_edges;

  // judging
  // The model locks on its first measured input period, so two output periods
  // of settling are plenty, where the transistor benches need 3 ns.
  localparam int SETTLE_PERIODS = 32;
  localparam int JUDGED_PERIODS = 6;
  localparam int RATIO = 16;

  // grids in MHz and in tenths of a dB
  localparam int CENTRE_MHZ = 24125;
  localparam int EDGE_FIRST_MHZ = 5000;
  localparam int EDGE_LAST_MHZ = 60000;
  localparam int EDGE_STEP_MHZ = 10;
  localparam int SENSITIVITY_FIRST_MHZ = 15000;
  localparam int SENSITIVITY_LAST_MHZ = 35000;
  localparam int SENSITIVITY_STEP_MHZ = 100;
  localparam int LEVEL_FIRST = -300;
  localparam int LEVEL_LAST = 100;

  logic rf = 1'b0;
  real fin_ghz = CENTRE_MHZ / 1000.0;
  real pin_dbm = 2.0;
  logic div_out;
  logic tclk_out;
  real div_out_v;
  real tclk_out_v;

  lawdiv_model chain (
      .rf(rf),
      .pin_dbm(pin_dbm),
      .tclk(1'b0),
      .test_en(1'b0),
      .iq_en(1'b0),
      .div_out(div_out),
      .tclk_out(tclk_out),
      .div_out_v(div_out_v),
      .tclk_out_v(tclk_out_v),
      .i(),
      .q()
  );

  // input clock
  always #(500.0 / fin_ghz) rf = ~rf;

  // input periods at each output edge
  int rf_edges = 0;
  int marks[$];

  always @(posedge rf) rf_edges++;
  always @(posedge div_out) marks.push_back(rf_edges);

  // one point
  // The chain runs on from the last point, so every point settles for a fixed
  // count of input periods before it is judged. A point fails as soon as an
  // output period is not 16 input periods or no output edge comes for more than
  // 17, which keeps the many quiet points of the sensitivity map short.
  task automatic divides(input int fin_mhz, input real dbm, output bit good);
    int start;
    int last;

    fin_ghz = fin_mhz / 1000.0;
    pin_dbm = dbm;
    repeat (SETTLE_PERIODS) @(posedge rf);

    marks.delete();
    start = rf_edges;
    good = 1;
    for (int period = 0; good && period < (JUDGED_PERIODS + 1) * RATIO; period++) begin
      @(posedge rf);
      last = marks.size() > 0 ? marks[marks.size()-1] : start;
      if (rf_edges - last > RATIO + 1) good = 0;
      if (marks.size() > 1 && marks[marks.size()-1] - marks[marks.size()-2] != RATIO) good = 0;
    end
    if (marks.size() <= JUDGED_PERIODS) good = 0;
    for (int i = 1; i < marks.size(); i++) if (marks[i] - marks[i-1] != RATIO) good = 0;
  endtask

  // edges of the unbroken range around the centre
  // A centre that does not divide gives nan for both edges. A range that runs
  // off the grid has no edge to give, so the run stops with an error.
  task automatic find_edges(input real dbm);
    bit good;
    int low_mhz, high_mhz;

    divides(CENTRE_MHZ, dbm, good);
    if (good) begin
      low_mhz = CENTRE_MHZ;
      for (int f = CENTRE_MHZ - (CENTRE_MHZ - EDGE_FIRST_MHZ) % EDGE_STEP_MHZ; good; f -= EDGE_STEP_MHZ) begin
        if (f < EDGE_FIRST_MHZ) $fatal(1, "model_edges: no failing point down to %0d MHz", EDGE_FIRST_MHZ);
        divides(f, dbm, good);
        if (good) low_mhz = f;
      end

      good = 1;
      high_mhz = CENTRE_MHZ;
      for (int f = low_mhz + ((CENTRE_MHZ - low_mhz) / EDGE_STEP_MHZ + 1) * EDGE_STEP_MHZ; good; f += EDGE_STEP_MHZ) begin
        if (f > EDGE_LAST_MHZ) $fatal(1, "model_edges: no failing point up to %0d MHz", EDGE_LAST_MHZ);
        divides(f, dbm, good);
        if (good) high_mhz = f;
      end

      $display("model_edge_low_ghz = %.3f", low_mhz / 1000.0);
      $display("model_edge_high_ghz = %.3f", high_mhz / 1000.0);
    end else begin
      $display("model_edge_low_ghz = nan");
      $display("model_edge_high_ghz = nan");
    end
  endtask

  // least dividing level at every frequency
  task automatic map_sensitivity();
    bit good;
    int least;

    for (int f = SENSITIVITY_FIRST_MHZ; f <= SENSITIVITY_LAST_MHZ; f += SENSITIVITY_STEP_MHZ) begin
      good = 0;
      for (int level = LEVEL_FIRST; level <= LEVEL_LAST && !good; level++) begin
        divides(f, level / 10.0, good);
        least = level;
      end
      if (good) $display("sens %.3f %.1f", f / 1000.0, least / 10.0);
      else $display("sens %.3f none", f / 1000.0);
    end
  endtask

  initial begin
    string path;
    real dbm;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_edges: no +params=FILE");
    if ($test$plusargs("sensitivity")) map_sensitivity();
    else if ($value$plusargs("dbm=%f", dbm)) find_edges(dbm);
    else $fatal(1, "model_edges: give +dbm=LEVEL or +sensitivity");
    $finish;
  end

endmodule
