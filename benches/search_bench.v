// AB-1's side of the transistor search benches: clock, reset, start and ADC strobe around the search's gates

`timescale 1ns / 1ps

module search_bench (
  input  wire [11:0] sample,
  output wire [7:0]  code,
  output wire        range,
  output wire        done
);

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg start = 1'b0;
  reg sample_valid = 1'b0;

  // 1 MHz, rising at 0.5 us and every microsecond after
  always #500 clk = ~clk;

  // a new ADC sample every other cycle, changing on the falling edge
  always @(negedge clk) sample_valid <= ~sample_valid;

  // reset until 2 us, start over the edge at 3.5 us
  initial begin
    #2000 rst_n = 1'b1;
    #1000 start = 1'b1;
    #1000 start = 1'b0;
  end

  cz_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .sample(sample), .sample_valid(sample_valid),
    .code(code), .range(range), .done(done)
  );

endmodule
