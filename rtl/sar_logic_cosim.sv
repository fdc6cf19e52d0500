// One input and one output vector around sar_logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sar_logic_cosim (
  input  logic [2:0]  inputs,   // clk, rst_n, decision
  output logic [31:0] outputs   // sample, strobe, dac_p[9:0], dac_n[9:0], data[9:0]
);

  // Icarus through d_cosim stalls when the output vector is wider than 32 bits,
  // so valid stays inside and benches read data at the known load times.
  logic valid;

  sar_logic logic_core (
    .clk      (inputs[2]),
    .rst_n    (inputs[1]),
    .decision (inputs[0]),
    .sample   (outputs[31]),
    .strobe   (outputs[30]),
    .dac_p    (outputs[29:20]),
    .dac_n    (outputs[19:10]),
    .data     (outputs[9:0]),
    .valid    (valid)
  );

endmodule
