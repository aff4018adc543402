// Self-checking testbench of cz_search, RTL and gates side by side

`timescale 1ns / 1ps

module cz_search_tb;

  localparam int MID = 2048;
  localparam int HALF_COARSE = 7;
  localparam int HALF_FINE = 2;
  localparam int FINE_LOW = 97;
  localparam int FINE_HIGH = 158;
  localparam int WAIT_COARSE = 6;
  localparam int WAIT_FINE = 6;
  localparam int WAIT_RANGE = 21;

  // DAC and ADC at the bridge
  localparam real COUNT_UV = 1.2e6 / 4096 / 40;
  localparam real COARSE_STEP_UV = 100.0;
  localparam real FINE_STEP_UV = 25.0;
  localparam real CORRECTABLE_UV = 127.5 * COARSE_STEP_UV;
  localparam int SWEEP_POINTS = 1999;   // 16.008 uV, off the DAC's steps

  // comparison of the code beside the result with the last trial
  localparam int NEARER = 0;
  localparam int EQUAL = 1;
  localparam int FARTHER = 2;

  // sample_valid patterns
  localparam int VALID_ALWAYS = 0;
  localparam int VALID_GAPS = 1;
  localparam int VALID_RANDOM = 2;
  localparam int VALID_SPARSE = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] sample = 12'(MID);
  logic        sample_valid = 1'b0;
  logic [7:0]  rtl_code, gate_code;
  logic        rtl_range, gate_range, rtl_done, gate_done;

  cz_search rtl (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(rtl_code), .range(rtl_range), .done(rtl_done)
  );

  cz_search_gate_level gates (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(gate_code), .range(gate_range), .done(gate_done)
  );

  int    failures = 0;
  string case_name;
  int    case_edge;
  bit    view_failed [2];

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %s: %s", case_name, message);
  endtask

  int unsigned random_state = 32'h2545f491;

  function automatic int unsigned random_next();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int random_between(input int low, input int high);
    return low + int'(random_next() % (high - low + 1));
  endfunction

  function automatic int half_step(input int range_bit);
    return range_bit ? HALF_FINE : HALF_COARSE;
  endfunction

  function automatic int distance(input int value);
    return value >= MID ? value - MID : MID - value;
  endfunction

  // Reference model
  //
  // It follows the outputs as a sequence of applied codes. A reading is due
  // once the code has stood its wait and the range its own, and it is taken at
  // the first edge from then on with sample_valid high.

  int edge_index = 0;
  bit model_busy = 1'b0;
  bit model_done = 1'b0;
  int model_code = 128;
  int model_range = 0;
  int model_step;           // trials 0 to 7, then 8 for the code beside the result
  int model_result;         // bits kept so far
  int model_reads;          // readings taken in this range
  int last_value;           // reading of the last trial
  int code_edge = -1000;
  int range_edge = -1000;
  int waited_invalid;       // edges with sample_valid low since the reading was due
  bit last_start = 1'b0;

  // coverage
  int trial_hits [2][8][10];
  int compare_hits [2][256][3];
  int full_hits [2];
  int window_hits [4];
  int end_hits [2][2];
  int gap_hits [6];
  int restart_hits [6];

  function automatic int special_value(input int index);
    case (index)
      0: return 0;
      1: return MID - 1;
      2: return MID;
      3: return MID + HALF_FINE - 1;
      4: return MID + HALF_FINE;
      5: return MID + HALF_COARSE - 1;
      6: return MID + HALF_COARSE;
      default: return 4095;
    endcase
  endfunction

  // one of the special values, else 8 for another kept value and 9 for a dropped one
  function automatic int value_class(input int value, input int range_bit);
    for (int index = 0; index < 8; index++)
      if (value == special_value(index)) return index;
    return value < MID + half_step(range_bit) ? 8 : 9;
  endfunction

  function automatic int due_edge();
    int code_ready = code_edge + (model_range ? WAIT_FINE : WAIT_COARSE);
    int range_ready = range_edge + WAIT_RANGE;
    return code_ready > range_ready ? code_ready : range_ready;
  endfunction

  function automatic void apply_code(input int value);
    model_code = value;
    code_edge = edge_index;
  endfunction

  function automatic void finish(input int chosen);
    if (model_range == 0)
      case (chosen)
        96: window_hits[0]++;
        97: window_hits[1]++;
        158: window_hits[2]++;
        159: window_hits[3]++;
        default: ;
      endcase

    if (model_range == 0 && chosen >= FINE_LOW && chosen <= FINE_HIGH) begin
      model_range = 1;
      range_edge = edge_index;
      apply_code(128);
      model_step = 0;
      model_result = 0;
      model_reads = 0;
    end else begin
      if (chosen == 0) end_hits[model_range][0]++;
      if (chosen == 255) end_hits[model_range][1]++;
      apply_code(chosen);
      model_done = 1'b1;
      model_busy = 1'b0;
    end
  endfunction

  function automatic void take_reading(input int value);
    int bit_index, lower, upper, outcome;
    model_reads++;

    if (model_step < 8) begin
      bit_index = 7 - model_step;
      trial_hits[model_range][bit_index][value_class(value, model_range)]++;
      if (value < MID + half_step(model_range)) model_result += 1 << bit_index;
      last_value = value;

      if (bit_index > 0) begin
        apply_code(model_result + (1 << (bit_index - 1)));
        model_step++;
      end else if (model_result == 255) begin
        full_hits[model_range]++;
        finish(255);
      end else begin
        // The last trial read one of result and result + 1, so the other is read next.
        apply_code(model_code == model_result ? model_result + 1 : model_result);
        model_step = 8;
      end
    end else begin
      lower = model_code == model_result ? value : last_value;
      upper = model_code == model_result ? last_value : value;
      outcome = distance(value) < distance(last_value) ? NEARER
              : distance(value) == distance(last_value) ? EQUAL : FARTHER;
      compare_hits[model_range][model_result][outcome]++;

      // a tie keeps the lower code
      finish(distance(upper) < distance(lower) ? model_result + 1 : model_result);
    end
  endfunction

  function automatic void model_edge();
    if (start) begin
      if (model_busy) begin
        if (model_range == 0) restart_hits[edge_index >= due_edge() ? 1 : 0]++;
        else if (edge_index < range_edge + WAIT_RANGE) restart_hits[2]++;
        else restart_hits[edge_index >= due_edge() ? 4 : 3]++;
      end
      if (last_start && edge_index == range_edge + 1) restart_hits[5]++;

      if (model_range) range_edge = edge_index;
      model_range = 0;
      apply_code(128);
      model_done = 1'b0;
      model_busy = 1'b1;
      model_step = 0;
      model_result = 0;
      model_reads = 0;
      waited_invalid = 0;
    end else if (model_busy && edge_index >= due_edge()) begin
      if (sample_valid) begin
        gap_hits[waited_invalid > 20 ? 5 : waited_invalid > 5 ? 4 : waited_invalid > 2 ? 3 : waited_invalid]++;
        waited_invalid = 0;
        take_reading(sample);
      end else begin
        waited_invalid++;
      end
    end
    last_start = start;
  endfunction

  // Stimulus
  //
  // A pattern case lists the readings of each range in order. The DAC sweep
  // reads a straight-line DAC at a bridge offset. Until a reading is due, and
  // while sample_valid is low, the sample sits on the other side of the
  // threshold, so that a search that reads early goes astray.

  bit  dac_mode = 1'b0;
  real offset_uv;
  int  readings [2][9];
  int  valid_mode = VALID_ALWAYS;
  int  valid_period = 3;
  int  gap_left = 0;
  int  gap_index = 0;

  function automatic int round_to_int(input real value);
    return value >= 0.0 ? int'($floor(value + 0.5)) : -int'($floor(0.5 - value));
  endfunction

  function automatic int dac_reading(input int code, input int range_bit);
    real bridge_uv = offset_uv + (code - 127.5) * (range_bit ? FINE_STEP_UV : COARSE_STEP_UV);
    int value = MID + round_to_int(bridge_uv / COUNT_UV);
    return value < 0 ? 0 : value > 4095 ? 4095 : value;
  endfunction

  function automatic int expected_reading();
    return dac_mode ? dac_reading(model_code, model_range) : readings[model_range][model_reads];
  endfunction

  function automatic int gap_length(input int index);
    case (index % 7)
      0: return 1;
      1: return 2;
      2: return 3;
      3: return 5;
      4: return 8;
      5: return 13;
      default: return 40;
    endcase
  endfunction

  function automatic bit valid_at(input int next_edge, input bit due);
    case (valid_mode)
      VALID_GAPS: begin
        if (!due) return 1'b1;
        if (gap_left > 0) begin
          gap_left--;
          return 1'b0;
        end
        gap_left = gap_length(gap_index++);
        return 1'b1;
      end
      VALID_RANDOM: return random_next() & 1;
      VALID_SPARSE: return next_edge % valid_period == 0;
      default: return 1'b1;
    endcase
  endfunction

  task automatic check_view(input int index, input string name, input logic [7:0] code,
                            input logic range_bit, input logic done_bit);
    if (view_failed[index]) return;
    if (code !== 8'(model_code) || range_bit !== model_range[0] || done_bit !== model_done) begin
      view_failed[index] = 1'b1;
      fail($sformatf("%s at cycle %0d has code %0d range %b done %b, expected code %0d range %0d done %0d (reading due at cycle %0d)",
                     name, edge_index - case_edge, code, range_bit, done_bit,
                     model_code, model_range, model_done, due_edge() - case_edge));
    end
  endtask

  task automatic cycle();
    int  next_edge = edge_index + 1;
    bit  due = model_busy && !start && next_edge >= due_edge();
    int  reading;

    sample_valid = valid_at(next_edge, due);
    if (model_busy) begin
      reading = expected_reading();
      if (!(due && sample_valid))
        reading = reading < MID + half_step(model_range) ? 4095 : 0;
    end else begin
      reading = random_between(0, 4095);
    end
    sample = 12'(reading);

    #500 clk = 1'b1;
    edge_index++;
    model_edge();

    #500 clk = 1'b0;
    check_view(0, "rtl", rtl_code, rtl_range, rtl_done);
    check_view(1, "gates", gate_code, gate_range, gate_done);
  endtask

  // Start a search and run it to done and a short hold. With stop_range set,
  // it is given up where the next start is due, stop_delay cycles after the
  // code of reading stop_reads in that range was applied.
  task automatic run_search(input string name, input int start_cycles, input int hold_cycles,
                            input int stop_range = -1, input int stop_reads = 0,
                            input int stop_delay = 0);
    case_name = name;
    case_edge = edge_index;
    view_failed[0] = 1'b0;
    view_failed[1] = 1'b0;
    gap_left = gap_length(gap_index++);

    start = 1'b1;
    repeat (start_cycles) cycle();
    start = 1'b0;

    while (model_busy) begin
      if (stop_range == model_range && stop_reads == model_reads && edge_index + 1 == code_edge + stop_delay)
        return;
      if (edge_index - case_edge > 2000) begin
        fail("the model never finished");
        return;
      end
      cycle();
    end

    repeat (hold_cycles) cycle();
  endtask

  // Readings of one range: trial bits kept where pattern has a one, then a
  // reading of the code beside the result that compares with the last trial
  // as outcome says. k turns the choice of values from case to case.
  function automatic int side_value(input int range_bit, input bit kept, input int k);
    int threshold = MID + half_step(range_bit);
    int count = 0;
    int pick;

    for (int index = 0; index < 8; index++)
      if ((special_value(index) < threshold) == kept) count++;
    pick = k % (count + 1);
    for (int index = 0; index < 8; index++)
      if ((special_value(index) < threshold) == kept) begin
        if (pick == 0) return special_value(index);
        pick--;
      end
    return kept ? random_between(0, threshold - 1) : random_between(threshold, 4095);
  endfunction

  function automatic int compare_value(input int last, input int outcome, input int k);
    int  last_distance = distance(last);
    bit  above = k % 2;
    bit  tight = (k / 2) % 2 == 0;
    int  offset;
    int  value;

    case (outcome)
      NEARER: offset = tight ? last_distance - 1 : random_between(0, last_distance - 1);
      EQUAL: offset = last_distance;
      default: offset = tight ? last_distance + 1 : random_between(last_distance + 1, MID);
    endcase
    value = above ? MID + offset : MID - offset;
    if (value < 0 || value > 4095) value = above ? MID - offset : MID + offset;
    return value;
  endfunction

  function automatic void fill(input int range_bit, input int pattern, input int outcome, input int k);
    int last;
    for (int step = 0; step < 8; step++)
      readings[range_bit][step] = side_value(range_bit, (pattern >> (7 - step)) & 1, k + 3 * step);

    // Nothing is nearer than mid-scale itself, nor farther than 0.
    last = readings[range_bit][7];
    if ((outcome == NEARER && last == MID) || (outcome == FARTHER && last == 0))
      last = MID + half_step(range_bit) - 1;
    readings[range_bit][7] = last;
    readings[range_bit][8] = compare_value(last, outcome, k);
  endfunction

  function automatic string outcome_name(input int outcome);
    return outcome == NEARER ? "nearer" : outcome == EQUAL ? "equal" : "farther";
  endfunction

  function automatic void choose_valid(input int index);
    valid_mode = index % 4;
    valid_period = 2 + index % 5;
  endfunction

  // Residual of the DAC sweep, in steps of the range chosen
  real largest_residual = 0.0;
  real largest_residual_offset;

  task automatic check_residual(input string name, input logic [7:0] code, input logic range_bit,
                                input logic done_bit);
    real step_uv = range_bit ? FINE_STEP_UV : COARSE_STEP_UV;
    real residual = (offset_uv + (code - 127.5) * step_uv) / step_uv;

    if (done_bit !== 1'b1 || $isunknown(code) || $isunknown(range_bit)) begin
      fail($sformatf("%s ended without done or with an unknown code", name));
    end else if (offset_uv >= -CORRECTABLE_UV && offset_uv <= CORRECTABLE_UV) begin
      if (residual < 0.0) residual = -residual;
      if (residual > largest_residual) begin
        largest_residual = residual;
        largest_residual_offset = offset_uv;
      end
      if (residual > 1.0)
        fail($sformatf("%s leaves %.3f steps at code %0d range %b", name, residual, code, range_bit));
    end else if (code !== (offset_uv > 0.0 ? 8'd0 : 8'd255) || range_bit !== 1'b0) begin
      fail($sformatf("%s outside the correctable range ends at code %0d range %b", name, code, range_bit));
    end
  endtask

  // Coverage holes count as failures.
  task automatic hole(input string message);
    case_name = "coverage";
    fail(message);
  endtask

  task automatic check_coverage();
    for (int range_bit = 0; range_bit < 2; range_bit++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        for (int class_index = 0; class_index < 10; class_index++)
          if (trial_hits[range_bit][bit_index][class_index] == 0)
            hole($sformatf("range %0d trial bit %0d never read value class %0d", range_bit, bit_index, class_index));
      for (int pattern = 0; pattern < 255; pattern++)
        for (int outcome = 0; outcome < 3; outcome++)
          if (compare_hits[range_bit][pattern][outcome] == 0)
            hole($sformatf("range %0d pattern %b never compared %s", range_bit, pattern[7:0], outcome_name(outcome)));
      if (full_hits[range_bit] == 0) hole($sformatf("range %0d never kept every bit", range_bit));
      if (end_hits[range_bit][0] == 0) hole($sformatf("range %0d never ended at code 0", range_bit));
      if (end_hits[range_bit][1] == 0) hole($sformatf("range %0d never ended at code 255", range_bit));
    end
    for (int index = 0; index < 4; index++)
      if (window_hits[index] == 0) hole($sformatf("fine window edge %0d never reached", index));
    for (int index = 0; index < 6; index++)
      if (gap_hits[index] == 0) hole($sformatf("sample_valid gap bin %0d never seen", index));
    for (int index = 0; index < 6; index++)
      if (restart_hits[index] == 0) hole($sformatf("restart bin %0d never seen", index));
  endtask

  initial begin
    int index;

    // reset, then idle without a start
    valid_mode = VALID_RANDOM;
    case_name = "reset";
    case_edge = 0;
    repeat (3) cycle();
    rst_n = 1'b1;
    repeat (5) cycle();

    // every coarse pattern with each comparison, with some fine search after
    for (int pattern = 0; pattern < 256; pattern++)
      for (int outcome = 0; outcome < 3; outcome++) begin
        index = 3 * pattern + outcome;
        fill(0, pattern, outcome, index);
        fill(1, (37 * index + 11) % 256, index % 3, index + 1);
        choose_valid(index);
        run_search($sformatf("coarse %b %s", pattern[7:0], outcome_name(outcome)),
                   index % 11 == 0 ? 3 : 1, 1 + index % 4);
      end

    // every fine pattern with each comparison, after coarse results across the window
    for (int pattern = 0; pattern < 256; pattern++)
      for (int outcome = 0; outcome < 3; outcome++) begin
        index = 3 * pattern + outcome;
        fill(0, FINE_LOW + index % (FINE_HIGH - FINE_LOW), EQUAL, index);
        fill(1, pattern, outcome, index);
        choose_valid(index + 1);
        run_search($sformatf("fine %b %s", pattern[7:0], outcome_name(outcome)),
                   index % 13 == 0 ? 3 : 1, 1 + index % 3);
      end

    // A new start during a search, at each of a few readings of both ranges,
    // before its reading is due and on the edge where it is due. Each is
    // followed by a search that runs to done.
    valid_mode = VALID_ALWAYS;
    index = 0;
    for (int range_bit = 0; range_bit < 2; range_bit++)
      for (int reads = 0; reads < 9; reads += 4)
        for (int delay = 1; delay <= WAIT_RANGE; delay++) begin
          if (!(delay == 1 || delay == 3 || delay == WAIT_COARSE ||
                (range_bit == 1 && reads == 0 && (delay == 12 || delay == WAIT_RANGE))))
            continue;
          fill(0, 120 + index % 7, EQUAL, index);
          fill(1, (53 * index) % 255, index % 3, index);
          run_search($sformatf("restart in range %0d at reading %0d after %0d cycles", range_bit, reads, delay),
                     1 + index % 2, 0, range_bit, reads, delay);
          fill(0, (29 * index) % 256, index % 3, index + 5);
          fill(1, (71 * index) % 256, (index + 1) % 3, index + 6);
          run_search($sformatf("search after restart %0d", index), 1 + (index / 2) % 3, 2);
          index++;
        end

    // straight-line DAC over bridge offsets
    dac_mode = 1'b1;
    valid_mode = VALID_ALWAYS;
    for (int point = 0; point <= SWEEP_POINTS; point++) begin
      offset_uv = -16000.0 + 32000.0 * point / SWEEP_POINTS;
      run_search($sformatf("DAC sweep at %.3f mV", offset_uv / 1000.0), 1, 1);
      check_residual("rtl", rtl_code, rtl_range, rtl_done);
      check_residual("gates", gate_code, gate_range, gate_done);
    end
    $display("DAC sweep: largest residual %.3f steps of the range chosen, at %.3f mV",
             largest_residual, largest_residual_offset / 1000.0);

    check_coverage();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
