// AB-1's side of the transistor search benches: clock, reset, start and ADC strobe around the search's gates

`timescale 1ns / 1ps

module search_bench (
  input  wire [11:0] sample,
  output wire [7:0]  code,
  output wire        range,
  output wire        done
);

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg start = 1'b0;
  reg sample_valid = 1'b0;

  // 1 MHz, rising at 0.5 us and every microsecond after
  always #500 clk = ~clk;

  // a new ADC sample every other cycle, changing on the falling edge
  always @(negedge clk) sample_valid <= ~sample_valid;

  // Reset from 0.1 us to 2 us, start over the edge at 3.5 us. d_cosim passes
  // on no output change at time 0, so the reset comes later, or the DAC would
  // keep code 0 through the first trial.
  initial begin
    #100 rst_n = 1'b0;
    #1900 rst_n = 1'b1;
    #1000 start = 1'b1;
    #1000 start = 1'b0;
  end

  cz_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(code), .range(range), .done(done)
  );

endmodule
