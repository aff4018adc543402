// Bus ports around the synthesised gate netlist, whose ports Yosys split into bits

module cz_decoder_gate_level (
  input  logic [7:0]  code,
  input  logic        range,
  output logic [18:0] gp,
  output logic [18:0] gn,
  output logic        sense_c,
  output logic        sense_f
);

  cz_decoder_gates gates (
    .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
    .\code[4] (code[4]), .\code[5] (code[5]), .\code[6] (code[6]), .\code[7] (code[7]),
    .range(range),
    .\gp[0] (gp[0]), .\gp[1] (gp[1]), .\gp[2] (gp[2]), .\gp[3] (gp[3]), .\gp[4] (gp[4]),
    .\gp[5] (gp[5]), .\gp[6] (gp[6]), .\gp[7] (gp[7]), .\gp[8] (gp[8]), .\gp[9] (gp[9]),
    .\gp[10] (gp[10]), .\gp[11] (gp[11]), .\gp[12] (gp[12]), .\gp[13] (gp[13]),
    .\gp[14] (gp[14]), .\gp[15] (gp[15]), .\gp[16] (gp[16]), .\gp[17] (gp[17]),
    .\gp[18] (gp[18]),
    .\gn[0] (gn[0]), .\gn[1] (gn[1]), .\gn[2] (gn[2]), .\gn[3] (gn[3]), .\gn[4] (gn[4]),
    .\gn[5] (gn[5]), .\gn[6] (gn[6]), .\gn[7] (gn[7]), .\gn[8] (gn[8]), .\gn[9] (gn[9]),
    .\gn[10] (gn[10]), .\gn[11] (gn[11]), .\gn[12] (gn[12]), .\gn[13] (gn[13]),
    .\gn[14] (gn[14]), .\gn[15] (gn[15]), .\gn[16] (gn[16]), .\gn[17] (gn[17]),
    .\gn[18] (gn[18]),
    .sense_c(sense_c),
    .sense_f(sense_f)
  );

endmodule
