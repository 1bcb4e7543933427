`timescale 1ns / 1ps

// Logic of the I/Q pair: one offset search for each channel, i and q, on a shared clk, rst_n
// and en, each with its own comparator, code, cal_en and done. The ports are one input vector
// and one output vector, because every pair bench runs this module behind a single d_cosim
// instance, which maps vector bits most significant first. clk stays bit 0 of the inputs, so
// that the flow's clock keeps its name when more pins go on top.
module orit_pair (
    input  logic [4:0]  inputs,
    output logic [15:0] outputs
);

  // input bits
  localparam int CLK = 0;
  localparam int RST_N = 1;
  localparam int EN = 2;
  localparam int CMP_I = 3;
  localparam int CMP_Q = 4;

  // output fields: code[5:0], cal_en, done for i from bit 0, the same for q from bit 8
  localparam int I_BASE = 0;
  localparam int Q_BASE = 8;

  orit_cal cal_i (
      .clk(inputs[CLK]),
      .rst_n(inputs[RST_N]),
      .en(inputs[EN]),
      .cmp(inputs[CMP_I]),
      .code(outputs[I_BASE+5:I_BASE]),
      .cal_en(outputs[I_BASE+6]),
      .done(outputs[I_BASE+7])
  );

  orit_cal cal_q (
      .clk(inputs[CLK]),
      .rst_n(inputs[RST_N]),
      .en(inputs[EN]),
      .cmp(inputs[CMP_Q]),
      .code(outputs[Q_BASE+5:Q_BASE]),
      .cal_en(outputs[Q_BASE+6]),
      .done(outputs[Q_BASE+7])
  );

endmodule
