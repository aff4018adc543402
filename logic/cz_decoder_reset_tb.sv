// Reset test of cz_decoder from power-up, RTL and routed gates side by side

`timescale 1ns / 1ps

module cz_decoder_reset_tb;

  logic [7:0]  code;
  logic        range;
  logic [18:0] rtl_gp, rtl_gn, gate_gp, gate_gn;
  logic        rtl_sense_c, rtl_sense_f, gate_sense_c, gate_sense_f;
  int          unknowns = 0;
  int          powerup_unknowns;

  cz_decoder rtl (
    .code(code), .range(range), .gp(rtl_gp), .gn(rtl_gn),
    .sense_c(rtl_sense_c), .sense_f(rtl_sense_f)
  );

  cz_decoder_gate_level gates (
    .code(code), .range(range), .gp(gate_gp), .gn(gate_gn),
    .sense_c(gate_sense_c), .sense_f(gate_sense_f)
  );

  function automatic int count_unknown(input logic [39:0] outputs);
    int count = 0;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  task automatic check(input string view, input logic [39:0] outputs);
    int count = count_unknown(outputs);
    if (count > 0 && unknowns < 20)
      $display("UNKNOWN %s code %0d range %0d: %0d outputs %b", view, code, range, count, outputs);
    unknowns += count;
  endtask

  // Every input is reached from the unknown inputs of power-up. The test
  // stops if no output is unknown at power-up, since it could not see an X.
  initial begin
    code = 'x;
    range = 1'bx;
    #10;
    powerup_unknowns = count_unknown({rtl_gp, rtl_gn, rtl_sense_c, rtl_sense_f})
                     + count_unknown({gate_gp, gate_gn, gate_sense_c, gate_sense_f});
    $display("power-up: %0d of 80 outputs unknown while the inputs are X", powerup_unknowns);
    if (powerup_unknowns == 0)
      $fatal(1, "no output is unknown at power-up");

    for (int value = 0; value < 512; value++) begin
      code = 'x;
      range = 1'bx;
      #10;
      {range, code} = value[8:0];
      #10;
      check("rtl", {rtl_gp, rtl_gn, rtl_sense_c, rtl_sense_f});
      check("gates", {gate_gp, gate_gn, gate_sense_c, gate_sense_f});
    end

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
