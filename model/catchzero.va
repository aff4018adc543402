// catchzero: behavioural model of the bridge offset DAC, pins as the transistor subcircuit
`include "disciplines.vams"

// logic level of a pin, a smooth step at half the supply
`define LEVEL(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / v_edge)))

// share of a unary cell that is on, a smooth step between two thermometer counts
`define ABOVE(count, index) (0.5 * (1 + tanh(((count) - (index) - 0.5) / 0.05)))

// one cell: its current at the present reference, and its output conductance,
// blended between the coarse and fine values by the settled range
`define CELL(select, i_c, i_f, g_c, g_f) \
  current = scale * (i_c + (i_f - i_c) * fine); \
  conductance = g_c + (g_f - g_c) * fine; \
  drive_p = drive_p + (select) * current; \
  drive_n = drive_n + (1 - (select)) * current; \
  load_p = load_p + (select) * conductance; \
  load_n = load_n + (1 - (select)) * conductance;

module catchzero(vdd, vss, vref, code0, code1, code2, code3, code4, code5, code6, code7,
                 range, outp, outn);
  inout vdd, vss, vref, code0, code1, code2, code3, code4, code5, code6, code7, range, outp, outn;
  electrical vdd, vss, vref, code0, code1, code2, code3, code4, code5, code6, code7, range, outp, outn;

  // states of the two filters
  electrical fine_state, steer_p, steer_n;

  // cell currents at vref_char with the outputs at v_out, coarse range
  parameter real i_coarse_0 = 313.6e-9 from [0:inf);
  parameter real i_coarse_1 = 313.6e-9 from [0:inf);
  parameter real i_coarse_2 = 313.6e-9 from [0:inf);
  parameter real i_coarse_3 = 313.6e-9 from [0:inf);
  parameter real i_coarse_4 = 313.6e-9 from [0:inf);
  parameter real i_coarse_5 = 313.6e-9 from [0:inf);
  parameter real i_coarse_6 = 313.6e-9 from [0:inf);
  parameter real i_coarse_7 = 313.6e-9 from [0:inf);
  parameter real i_coarse_8 = 313.6e-9 from [0:inf);
  parameter real i_coarse_9 = 313.6e-9 from [0:inf);
  parameter real i_coarse_10 = 313.6e-9 from [0:inf);
  parameter real i_coarse_11 = 313.6e-9 from [0:inf);
  parameter real i_coarse_12 = 313.6e-9 from [0:inf);
  parameter real i_coarse_13 = 313.6e-9 from [0:inf);
  parameter real i_coarse_14 = 313.6e-9 from [0:inf);
  parameter real i_coarse_15 = 156.8e-9 from [0:inf);
  parameter real i_coarse_16 = 78.4e-9 from [0:inf);
  parameter real i_coarse_17 = 39.2e-9 from [0:inf);
  parameter real i_coarse_18 = 19.6e-9 from [0:inf);

  // the same, fine range
  parameter real i_fine_0 = 78.4e-9 from [0:inf);
  parameter real i_fine_1 = 78.4e-9 from [0:inf);
  parameter real i_fine_2 = 78.4e-9 from [0:inf);
  parameter real i_fine_3 = 78.4e-9 from [0:inf);
  parameter real i_fine_4 = 78.4e-9 from [0:inf);
  parameter real i_fine_5 = 78.4e-9 from [0:inf);
  parameter real i_fine_6 = 78.4e-9 from [0:inf);
  parameter real i_fine_7 = 78.4e-9 from [0:inf);
  parameter real i_fine_8 = 78.4e-9 from [0:inf);
  parameter real i_fine_9 = 78.4e-9 from [0:inf);
  parameter real i_fine_10 = 78.4e-9 from [0:inf);
  parameter real i_fine_11 = 78.4e-9 from [0:inf);
  parameter real i_fine_12 = 78.4e-9 from [0:inf);
  parameter real i_fine_13 = 78.4e-9 from [0:inf);
  parameter real i_fine_14 = 78.4e-9 from [0:inf);
  parameter real i_fine_15 = 39.2e-9 from [0:inf);
  parameter real i_fine_16 = 19.6e-9 from [0:inf);
  parameter real i_fine_17 = 9.8e-9 from [0:inf);
  parameter real i_fine_18 = 4.9e-9 from [0:inf);

  // output conductances, coarse range
  parameter real g_coarse_0 = 0 from [0:inf);
  parameter real g_coarse_1 = 0 from [0:inf);
  parameter real g_coarse_2 = 0 from [0:inf);
  parameter real g_coarse_3 = 0 from [0:inf);
  parameter real g_coarse_4 = 0 from [0:inf);
  parameter real g_coarse_5 = 0 from [0:inf);
  parameter real g_coarse_6 = 0 from [0:inf);
  parameter real g_coarse_7 = 0 from [0:inf);
  parameter real g_coarse_8 = 0 from [0:inf);
  parameter real g_coarse_9 = 0 from [0:inf);
  parameter real g_coarse_10 = 0 from [0:inf);
  parameter real g_coarse_11 = 0 from [0:inf);
  parameter real g_coarse_12 = 0 from [0:inf);
  parameter real g_coarse_13 = 0 from [0:inf);
  parameter real g_coarse_14 = 0 from [0:inf);
  parameter real g_coarse_15 = 0 from [0:inf);
  parameter real g_coarse_16 = 0 from [0:inf);
  parameter real g_coarse_17 = 0 from [0:inf);
  parameter real g_coarse_18 = 0 from [0:inf);

  // output conductances, fine range
  parameter real g_fine_0 = 0 from [0:inf);
  parameter real g_fine_1 = 0 from [0:inf);
  parameter real g_fine_2 = 0 from [0:inf);
  parameter real g_fine_3 = 0 from [0:inf);
  parameter real g_fine_4 = 0 from [0:inf);
  parameter real g_fine_5 = 0 from [0:inf);
  parameter real g_fine_6 = 0 from [0:inf);
  parameter real g_fine_7 = 0 from [0:inf);
  parameter real g_fine_8 = 0 from [0:inf);
  parameter real g_fine_9 = 0 from [0:inf);
  parameter real g_fine_10 = 0 from [0:inf);
  parameter real g_fine_11 = 0 from [0:inf);
  parameter real g_fine_12 = 0 from [0:inf);
  parameter real g_fine_13 = 0 from [0:inf);
  parameter real g_fine_14 = 0 from [0:inf);
  parameter real g_fine_15 = 0 from [0:inf);
  parameter real g_fine_16 = 0 from [0:inf);
  parameter real g_fine_17 = 0 from [0:inf);
  parameter real g_fine_18 = 0 from [0:inf);

  // operating point of the characterisation
  parameter real vref_char = 1.2 from (0:inf);
  parameter real v_out = 0.9;

  // settling of the reference after a range change, and of the switches
  parameter real tau_range = 5e-6 from (0:inf);
  parameter real tau_steer = 20e-9 from (0:inf);

  // supply and reference pin loads
  parameter real i_supply_coarse = 20e-6 from [0:inf);
  parameter real i_supply_fine = 16e-6 from [0:inf);
  parameter real g_vref = 3e-6 from [0:inf);

  // width of a logic threshold
  parameter real v_edge = 0.02 from (0:inf);

  real bit0, bit1, bit2, bit3, upper, fine, scale;
  real current, conductance, drive_p, drive_n, load_p, load_n;

  analog begin
    bit0 = `LEVEL(code0);
    bit1 = `LEVEL(code1);
    bit2 = `LEVEL(code2);
    bit3 = `LEVEL(code3);
    upper = `LEVEL(code4) + 2 * `LEVEL(code5) + 4 * `LEVEL(code6) + 8 * `LEVEL(code7);

    // reference: the range step settles as one pole, and follows vref
    I(fine_state) <+ V(fine_state) - `LEVEL(range);
    I(fine_state) <+ ddt(tau_range * V(fine_state));
    fine = V(fine_state);
    scale = V(vref, vss) / vref_char;

    // cells, the thermometer first, then the binary cells from the largest
    drive_p = 0;
    drive_n = 0;
    load_p = 0;
    load_n = 0;
    `CELL(`ABOVE(upper, 0), i_coarse_0, i_fine_0, g_coarse_0, g_fine_0)
    `CELL(`ABOVE(upper, 1), i_coarse_1, i_fine_1, g_coarse_1, g_fine_1)
    `CELL(`ABOVE(upper, 2), i_coarse_2, i_fine_2, g_coarse_2, g_fine_2)
    `CELL(`ABOVE(upper, 3), i_coarse_3, i_fine_3, g_coarse_3, g_fine_3)
    `CELL(`ABOVE(upper, 4), i_coarse_4, i_fine_4, g_coarse_4, g_fine_4)
    `CELL(`ABOVE(upper, 5), i_coarse_5, i_fine_5, g_coarse_5, g_fine_5)
    `CELL(`ABOVE(upper, 6), i_coarse_6, i_fine_6, g_coarse_6, g_fine_6)
    `CELL(`ABOVE(upper, 7), i_coarse_7, i_fine_7, g_coarse_7, g_fine_7)
    `CELL(`ABOVE(upper, 8), i_coarse_8, i_fine_8, g_coarse_8, g_fine_8)
    `CELL(`ABOVE(upper, 9), i_coarse_9, i_fine_9, g_coarse_9, g_fine_9)
    `CELL(`ABOVE(upper, 10), i_coarse_10, i_fine_10, g_coarse_10, g_fine_10)
    `CELL(`ABOVE(upper, 11), i_coarse_11, i_fine_11, g_coarse_11, g_fine_11)
    `CELL(`ABOVE(upper, 12), i_coarse_12, i_fine_12, g_coarse_12, g_fine_12)
    `CELL(`ABOVE(upper, 13), i_coarse_13, i_fine_13, g_coarse_13, g_fine_13)
    `CELL(`ABOVE(upper, 14), i_coarse_14, i_fine_14, g_coarse_14, g_fine_14)
    `CELL(bit3, i_coarse_15, i_fine_15, g_coarse_15, g_fine_15)
    `CELL(bit2, i_coarse_16, i_fine_16, g_coarse_16, g_fine_16)
    `CELL(bit1, i_coarse_17, i_fine_17, g_coarse_17, g_fine_17)
    `CELL(bit0, i_coarse_18, i_fine_18, g_coarse_18, g_fine_18)

    // steering: each output current settles as one pole behind its switches
    I(steer_p) <+ V(steer_p) - drive_p * 1e6;
    I(steer_p) <+ ddt(tau_steer * V(steer_p));
    I(steer_n) <+ V(steer_n) - drive_n * 1e6;
    I(steer_n) <+ ddt(tau_steer * V(steer_n));

    // outputs, less what the cells' output conductance loses above v_out
    I(vdd, outp) <+ V(steer_p) * 1e-6 - load_p * (V(outp, vss) - v_out);
    I(vdd, outn) <+ V(steer_n) * 1e-6 - load_n * (V(outn, vss) - v_out);

    // quiescent supply current and the reference input's load
    I(vdd, vss) <+ i_supply_coarse + (i_supply_fine - i_supply_coarse) * fine;
    I(vref, vss) <+ g_vref * V(vref, vss);
  end
endmodule
