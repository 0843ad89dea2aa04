// Single-vector wrapper of the period counter for ngspice d_cosim.
`timescale 1ns / 1ps

module period_counter_cosim (
    input  logic [3:0]  inputs,     // cmp, test, rst_n, clk
    output logic [11:0] outputs     // hold, done, code[9:0]
);

  period_counter counter (
      .clk  (inputs[0]),
      .rst_n(inputs[1]),
      .test (inputs[2]),
      .cmp  (inputs[3]),
      .code (outputs[9:0]),
      .done (outputs[10]),
      .hold (outputs[11])
  );

endmodule
