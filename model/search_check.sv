// Testbench: cz_search against the model's code tables, one search per case
`timescale 1ns / 1ps

module search_check #(
  parameter int MAX_DRAWS = 64,
  parameter int CYCLE_LIMIT = 200
);

  localparam int CODES = 256;
  localparam int ADC_MID = 2048;
  localparam int ADC_TOP = 4095;
  localparam real COUNT = 1.2 / 4096.0 / 40.0;  // volts at the bridge
  localparam int PERIOD = 1000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] sample = 12'(ADC_MID);
  logic [7:0]  code;
  logic        range;
  logic        done;

  real levels [0:MAX_DRAWS*2*CODES-1];
  real offset = 0.0;
  int  draw = 0;

  // The tables hold settled values, so every wait is cut to the least that the
  // search allows. Settling is the transistor search bench's concern.
  cz_search #(
    .WAIT_COARSE(2),
    .WAIT_FINE(2),
    .WAIT_RANGE(2)
  ) search (
    .clk,
    .rst_n,
    .start,
    .sample,
    .sample_valid(1'b1),
    .code,
    .range,
    .done
  );

  always #(PERIOD / 2) clk = ~clk;

  // ADC: mid-scale plus the bridge voltage in counts, rounded and clipped. The
  // assignment to an integer rounds, which differs from rounding half up only
  // on an exact half count, and no case lies there.
  function automatic logic [11:0] convert(input real volts);
    longint counts;
    counts = volts / COUNT;
    if (counts < -ADC_MID) return 12'd0;
    if (counts > ADC_TOP - ADC_MID) return 12'(ADC_TOP);
    return 12'(ADC_MID + counts);
  endfunction

  always @(code or range or offset or draw) sample = convert(offset + levels[(draw * 2 + range) * CODES + code]);

  initial begin
    string tables_path, cases_path, results_path;
    int    tables, cases, results, draws, count, status, cycles;
    time   began;

    if (!$value$plusargs("tables=%s", tables_path) || !$value$plusargs("cases=%s", cases_path)
        || !$value$plusargs("results=%s", results_path))
      $fatal(1, "search_check: +tables, +cases and +results are needed");

    // code tables
    tables = $fopen(tables_path, "r");
    if (tables == 0) $fatal(1, "search_check: cannot open %s", tables_path);
    status = $fscanf(tables, "draws %d", draws);
    if (status != 1 || draws < 1 || draws > MAX_DRAWS)
      $fatal(1, "search_check: %s does not start with a draw count of 1 to %0d", tables_path, MAX_DRAWS);
    for (int index = 0; index < draws * 2 * CODES; index++) begin
      status = $fscanf(tables, "%f", levels[index]);
      if (status != 1) $fatal(1, "search_check: %s ends at value %0d", tables_path, index);
    end
    $fclose(tables);

    // cases
    cases = $fopen(cases_path, "r");
    if (cases == 0) $fatal(1, "search_check: cannot open %s", cases_path);
    status = $fscanf(cases, "cases %d", count);
    if (status != 1 || count < 1) $fatal(1, "search_check: %s has no case count", cases_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "search_check: cannot write %s", results_path);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int number = 0; number < count; number++) begin
      status = $fscanf(cases, "%d %f", draw, offset);
      if (status != 2 || draw < 0 || draw >= draws)
        $fatal(1, "search_check: case %0d of %s is not a draw and an offset", number, cases_path);

      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      began = $time;
      fork
        wait (done);
        #(CYCLE_LIMIT * PERIOD - PERIOD);
      join_any
      disable fork;
      cycles = ($time - began) / PERIOD + 1;
      $fdisplay(results, "%0d %0d %0d %0d", code, range, done, cycles);
    end

    $fdisplay(results, "end %0d", count);
    $fclose(results);
    $fclose(cases);
    $finish;
  end

endmodule
