// Miller divider of the core, reduced to its locking region. On every rf rising
// edge it measures fin from the last input period and toggles its output when
// fin lies inside the region at pin_dbm, and otherwise holds its output still,
// as the transistor loop stays quiet outside its region. The region's edges are
// read from the parameter file of one corner and interpolated in dBm. The file's
// quadrature phase, 90 degrees without one, is handed on to the first static stage.

`timescale 1ps / 1fs

module miller_model #(
    parameter PARAMS = ""
) (
    input  logic rf,
    input  real  pin_dbm,
    output logic out,
    output real  quadrature_deg
);

  localparam int MOST_LEVELS = 32;

  real level_dbm[MOST_LEVELS];
  real low_ghz[MOST_LEVELS];
  real high_ghz[MOST_LEVELS];
  int levels = 0;
  string corner = "";

  // parameter file
  // Without a path the divider has no locking region. Test mode needs no more,
  // because the mux then passes the tester clock and rf is quiet.
  // Lines are read into a vector, as Icarus 12 needs, so they must be shorter
  // than 1024 characters.
  initial begin : read_parameters
    reg [8*1024-1:0] text;
    string path;
    string line;
    string keyword;
    string extra;
    int file;
    int line_number;
    int fields;
    real dbm, low, high;
    real phase;
    bit phase_read;

    quadrature_deg = 90.0;
    phase_read = 0;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    if (path != "") begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
      line_number = 0;
      while ($fgets(text, file) > 0) begin
        line = text;
        line_number++;
        keyword = "";
        fields = $sscanf(line, "%s", keyword);

        if (fields < 1 || keyword[0] == "#") begin
          // blank or comment
        end else if (keyword == "corner") begin
          if (corner != "") $fatal(1, "model parameters: %s line %0d: second corner line", path, line_number);
          fields = $sscanf(line, "%s %s %s", keyword, corner, extra);
          if (fields != 2) $fatal(1, "model parameters: %s line %0d: expected corner NAME", path, line_number);
        end else if (keyword == "level") begin
          fields = $sscanf(line, "%s %f %f %f %s", keyword, dbm, low, high, extra);
          if (fields != 4)
            $fatal(1, "model parameters: %s line %0d: expected level DBM LOW_GHZ HIGH_GHZ", path, line_number);
          if (levels == MOST_LEVELS) $fatal(1, "model parameters: %s: more than %0d levels", path, MOST_LEVELS);
          if (levels > 0 && dbm <= level_dbm[levels-1])
            $fatal(1, "model parameters: %s line %0d: levels must rise", path, line_number);
          if (!(low == 0.0 && high == 0.0) && !(low > 0.0 && low < high))
            $fatal(1, "model parameters: %s line %0d: edges must be 0 0 or rising and positive", path, line_number);
          level_dbm[levels] = dbm;
          low_ghz[levels] = low;
          high_ghz[levels] = high;
          levels++;
        end else if (keyword == "quadrature") begin
          if (phase_read) $fatal(1, "model parameters: %s line %0d: second quadrature line", path, line_number);
          fields = $sscanf(line, "%s %f %s", keyword, phase, extra);
          if (fields != 2) $fatal(1, "model parameters: %s line %0d: expected quadrature PHASE_DEG", path, line_number);
          if (!(phase >= 0.0 && phase <= 180.0))
            $fatal(1, "model parameters: %s line %0d: quadrature phase must lie from 0 to 180 degrees", path,
                   line_number);
          quadrature_deg = phase;
          phase_read = 1;
        end else begin
          $fatal(1, "model parameters: %s line %0d: unknown line %s", path, line_number, keyword);
        end
      end
      $fclose(file);
      if (corner == "") $fatal(1, "model parameters: %s: no corner line", path);
      if (levels < 2) $fatal(1, "model parameters: %s: fewer than two levels", path);

      // levels without a region
      // Such a level counts as a region of zero width in the centre of the next
      // level's region, so the region opens linearly from it. At the top there
      // is no next level, and the region shrinks towards 0 GHz.
      for (int i = levels - 1; i >= 0; i--)
        if (low_ghz[i] == 0.0 && high_ghz[i] == 0.0 && i < levels - 1) begin
          low_ghz[i]  = (low_ghz[i+1] + high_ghz[i+1]) / 2.0;
          high_ghz[i] = low_ghz[i];
        end
    end
  end

  // locking edges at a level
  // Below the lowest level the lowest segment goes on until the region closes,
  // and above the highest level the edges stay at that level's values.
  function automatic real edge_ghz(input real dbm, input bit high_edge);
    int segment;
    real share;
    real lower, upper;
    if (dbm >= level_dbm[levels-1]) return high_edge ? high_ghz[levels-1] : low_ghz[levels-1];
    segment = 0;
    while (segment < levels - 2 && dbm >= level_dbm[segment+1]) segment++;
    share = (dbm - level_dbm[segment]) / (level_dbm[segment+1] - level_dbm[segment]);
    lower = high_edge ? high_ghz[segment] : low_ghz[segment];
    upper = high_edge ? high_ghz[segment+1] : low_ghz[segment+1];
    return lower + share * (upper - lower);
  endfunction

  // division by two
  // The region is worked out again only when the level changes, because the
  // interpolation on every input edge would dominate the run time.
  realtime last_edge = -1.0;
  real region_dbm = 1.0e9;
  real region_low_ghz = 0.0;
  real region_high_ghz = 0.0;
  real fin_ghz;

  initial out = 1'b0;

  always @(posedge rf) begin
    if (pin_dbm != region_dbm && levels >= 2) begin
      region_low_ghz = edge_ghz(pin_dbm, 1'b0);
      region_high_ghz = edge_ghz(pin_dbm, 1'b1);
      region_dbm = pin_dbm;
    end

    if (last_edge >= 0.0) begin
      fin_ghz = 1000.0 / ($realtime - last_edge);
      if (region_low_ghz < region_high_ghz && fin_ghz >= region_low_ghz && fin_ghz <= region_high_ghz)
        out <= ~out;
    end
    last_edge = $realtime;
  end

endmodule
