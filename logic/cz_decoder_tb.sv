// Self-checking testbench of cz_decoder, RTL and routed gates side by side

`timescale 1ns / 1ps

module cz_decoder_tb;

  logic [7:0]  code;
  logic        range;
  logic [18:0] rtl_gp, rtl_gn, gate_gp, gate_gn;
  logic        rtl_sense_c, rtl_sense_f, gate_sense_c, gate_sense_f;
  int          failures = 0;

  cz_decoder rtl (
    .code(code), .range(range), .gp(rtl_gp), .gn(rtl_gn),
    .sense_c(rtl_sense_c), .sense_f(rtl_sense_f)
  );

  cz_decoder_gate_level gates (
    .code(code), .range(range), .gp(gate_gp), .gn(gate_gn),
    .sense_c(gate_sense_c), .sense_f(gate_sense_f)
  );

  // Units of current in each cell
  function automatic int weight(input int index);
    return index < 15 ? 16 : 8 >> (index - 15);
  endfunction

  // Reference model: fill the cells in order while the code has units left,
  // so cells 0 to 14 take 16 units each and the binary cells share the rest.
  function automatic logic [18:0] expected_select(input int value);
    int remaining = value;
    logic [18:0] select = '0;
    for (int index = 0; index < 19; index++) begin
      if (remaining >= weight(index)) begin
        select[index] = 1'b1;
        remaining -= weight(index);
      end
    end
    if (remaining != 0) $fatal(1, "model left %0d units of code %0d", remaining, value);
    return select;
  endfunction

  task automatic fail(input string view, input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %s code %0d range %0d: %s", view, code, range, message);
  endtask

  // A selected cell has its outp switch on (gp low) and its outn switch off (gn high).
  // The sense switches are nfets, so the closed one is high.
  task automatic check(input string view, input logic [18:0] gp, input logic [18:0] gn,
                       input logic sense_c, input logic sense_f);
    logic [18:0] select = expected_select(code);

    if (gn !== select)
      fail(view, $sformatf("gn %b, expected %b", gn, select));
    if (gp !== ~select)
      fail(view, $sformatf("gp %b, expected %b", gp, ~select));

    for (int index = 0; index < 19; index++)
      if (!((gp[index] === 1'b0 && gn[index] === 1'b1) || (gp[index] === 1'b1 && gn[index] === 1'b0)))
        fail(view, $sformatf("cell %0d gp %b gn %b not complementary", index, gp[index], gn[index]));

    if ({sense_c, sense_f} !== 2'b10 && {sense_c, sense_f} !== 2'b01)
      fail(view, $sformatf("sense_c %b sense_f %b, not exactly one closed", sense_c, sense_f));
    else if (sense_f !== range)
      fail(view, $sformatf("sense_f %b closed for the wrong range", sense_f));
  endtask

  initial begin
    for (int value = 0; value < 512; value++) begin
      {range, code} = value[8:0];
      #10;
      check("rtl", rtl_gp, rtl_gn, rtl_sense_c, rtl_sense_f);
      check("gates", gate_gp, gate_gn, gate_sense_c, gate_sense_f);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
