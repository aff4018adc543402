// Reset test of cz_search from power-up, RTL and routed gates side by side

`timescale 1ns / 1ps

module cz_search_reset_tb;

  localparam int MID = 2048;
  localparam real COUNT_UV = 1.2e6 / 4096 / 40;

  logic        clk, rst_n, start, sample_valid;
  logic [11:0] sample;
  logic [7:0]  rtl_code, gate_code;
  logic        rtl_range, gate_range, rtl_done, gate_done;
  int          unknowns = 0;
  int          powerup_unknowns;
  string       phase;

  cz_search rtl (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(rtl_code), .range(rtl_range), .done(rtl_done)
  );

  cz_search_gate_level gates (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(gate_code), .range(gate_range), .done(gate_done)
  );

  function automatic int count_unknown(input logic [9:0] outputs);
    int count = 0;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  task automatic check(input string view, input logic [9:0] outputs);
    int count = count_unknown(outputs);
    if (count > 0 && unknowns < 20)
      $display("UNKNOWN %s %s: %0d outputs %b", view, phase, count, outputs);
    unknowns += count;
  endtask

  task automatic check_both();
    check("rtl", {rtl_code, rtl_range, rtl_done});
    check("gates", {gate_code, gate_range, gate_done});
  endtask

  // straight-line coarse and fine DAC at a bridge offset, read from the RTL's code
  function automatic logic [11:0] dac_reading(input real offset_uv);
    real step_uv = rtl_range ? 25.0 : 100.0;
    real counts;
    int  value;
    if ($isunknown(rtl_code) || $isunknown(rtl_range)) return 'x;
    counts = (offset_uv + (rtl_code - 127.5) * step_uv) / COUNT_UV;
    value = MID + int'($floor(counts + 0.5));
    return 12'(value < 0 ? 0 : value > 4095 ? 4095 : value);
  endfunction

  task automatic cycle(input real offset_uv);
    sample = dac_reading(offset_uv);
    #500 clk = 1'b1;
    #500 clk = 1'b0;
    check_both();
  endtask

  // one search with known inputs, checked at every cycle until done and after
  task automatic search(input real offset_uv);
    int cycles = 0;
    phase = $sformatf("in the search at %.1f mV", offset_uv / 1000.0);
    start = 1'b1;
    cycle(offset_uv);
    start = 1'b0;
    while (rtl_done !== 1'b1 && cycles < 400) begin
      cycle(offset_uv);
      cycles++;
    end
    if (rtl_done !== 1'b1 || gate_done !== 1'b1) begin
      $display("UNKNOWN %s: done did not rise", phase);
      unknowns++;
    end
    repeat (5) cycle(offset_uv);
  endtask

  // The test stops if no output is unknown at power-up, since it could not see an X.
  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    sample = 'x;
    sample_valid = 1'bx;
    #10;
    powerup_unknowns = count_unknown({rtl_code, rtl_range, rtl_done})
                     + count_unknown({gate_code, gate_range, gate_done});
    $display("power-up: %0d of 20 outputs unknown while the inputs are X", powerup_unknowns);
    if (powerup_unknowns == 0)
      $fatal(1, "no output is unknown at power-up");

    // reset alone is known
    phase = "in reset with the other inputs unknown";
    rst_n = 1'b0;
    #10;
    check_both();

    phase = "in reset with known inputs";
    clk = 1'b0;
    start = 1'b0;
    sample = 12'(MID);
    sample_valid = 1'b1;
    #10;
    check_both();
    repeat (3) cycle(0.0);

    phase = "idle after reset";
    rst_n = 1'b1;
    repeat (5) cycle(0.0);

    // one search ending in the fine range and one in the coarse
    search(2200.0);
    search(-10000.0);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
