// Start-up offset search of the catchzero DAC.
// After start, a successive approximation sets the code one bit a trial in the
// coarse range from AB-1's ADC reading of the PGA output, keeping a bit while the
// reading stays below mid-scale plus half a step, so that it rounds rather than
// truncates. It then samples the code next to its result and keeps whichever
// reads nearer mid-scale. Where that coarse code leaves the offset inside the fine
// range's reach with a coarse step to spare, the same search runs in the fine
// range. done then rises and the code is held until the next start.

module cz_search #(
  // ADC counts: mid-scale, and half a DAC step at gain 40 and 7.3 uV a count
  // (100 uV coarse and 25 uV fine at the bridge)
  parameter int MID = 2048,
  parameter int HALF_COARSE = 7,
  parameter int HALF_FINE = 2,

  // Coarse codes whose offset the fine range still reaches with a coarse step
  // to spare: the fine half span is 31.9 coarse steps (ratio 4.00), so
  // |code - 127.5| must stay within 30.9.
  parameter int FINE_LOW = 97,
  parameter int FINE_HIGH = 158,

  // Waits in cycles of the 1 MHz clock from a code change to the clock edge
  // that takes the first sample after it (two at least). Each adds 1 us because the ADC's sample is up to one conversion
  // older than its sample_valid. The coarse wait is the 5 us settling limit.
  // The settling bench's fine figure is far shorter, but a 225-step fine code
  // change still left 0.5 LSB after 0.45 us, so the fine range waits as long.
  // A range change waits the 20 us limit of its row, not its typical 11 us.
  parameter int WAIT_COARSE = 6,
  parameter int WAIT_FINE = 6,
  parameter int WAIT_RANGE = 21
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] sample,
  input  logic        sample_valid,
  output logic [7:0]  code,
  output logic        range,
  output logic        done
);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;

  localparam int WAIT_BITS = $clog2(WAIT_RANGE + 1);

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic [7:0]           trial;      // bit under trial, zero once the bits are done
  logic [7:0]           result;     // bits kept so far
  logic [11:0]          last;       // reading of the last trial
  logic                 last_kept;

  logic [12:0] half;
  logic        keep;
  logic [11:0] distance_new, distance_last;

  assign half = range ? 13'(HALF_FINE) : 13'(HALF_COARSE);
  assign keep = {1'b0, sample} < 13'(MID) + half;

  function automatic logic [11:0] distance(input logic [11:0] value);
    return value >= 12'(MID) ? value - 12'(MID) : 12'(MID) - value;
  endfunction

  assign distance_new = distance(sample);
  assign distance_last = distance(last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      trial      <= '0;
      result     <= '0;
      last       <= '0;
      last_kept  <= 1'b0;
      code       <= 8'h80;
      range      <= 1'b0;
      done       <= 1'b0;
    end else if (start) begin
      state      <= SETTLE;
      trial      <= 8'h80;
      result     <= '0;
      code       <= 8'h80;
      range      <= 1'b0;
      done       <= 1'b0;

      // A start from the fine range changes the range, so the first coarse
      // sample waits WAIT_RANGE. A start held over several cycles keeps
      // counting that wait down rather than cutting it to WAIT_COARSE.
      if (range)
        wait_count <= WAIT_BITS'(WAIT_RANGE - 2);
      else if (state == SETTLE && wait_count > WAIT_BITS'(WAIT_COARSE - 2))
        wait_count <= wait_count - 1'b1;
      else
        wait_count <= WAIT_BITS'(WAIT_COARSE - 2);
    end else begin
      case (state)
        SETTLE: begin
          if (wait_count == 0) state <= MEASURE;
          else wait_count <= wait_count - 1'b1;
        end

        MEASURE: begin
          if (sample_valid) begin
            state      <= SETTLE;
            wait_count <= WAIT_BITS'((range ? WAIT_FINE : WAIT_COARSE) - 2);

            if (trial != 0) begin
              // successive approximation
              last      <= sample;
              last_kept <= keep;
              if (keep) result <= result | trial;
              trial <= trial >> 1;

              if (trial != 8'h01) begin
                code <= (keep ? result | trial : result) | (trial >> 1);
              end else if (keep && (result | trial) == 8'hff) begin
                // nothing above full scale to compare with
                code <= 8'hff;
                finish_range(8'hff);
              end else begin
                // The last trial read one of the two codes to compare, so
                // only the other one is still to be sampled.
                code <= keep ? (result | trial) + 1'b1 : result;
              end
            end else begin
              // the code beside the result, against the last trial's reading
              if (last_kept) begin
                // code is the result plus one
                finish_range(distance_new < distance_last ? code : code - 1'b1);
              end else begin
                // code is the result, and the last trial read the one above
                finish_range(distance_new <= distance_last ? code : code + 1'b1);
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Hold the chosen code; from a coarse code that the fine range can reach,
  // start over in the fine range.
  task automatic finish_range(input logic [7:0] chosen);
    if (!range && chosen >= 8'(FINE_LOW) && chosen <= 8'(FINE_HIGH)) begin
      range      <= 1'b1;
      code       <= 8'h80;
      trial      <= 8'h80;
      result     <= '0;
      state      <= SETTLE;
      wait_count <= WAIT_BITS'(WAIT_RANGE - 2);
    end else begin
      code  <= chosen;
      state <= IDLE;
      done  <= 1'b1;
    end
  endtask

endmodule
