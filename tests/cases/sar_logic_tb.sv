// Checks sar_logic against an ideal comparator: codes, valid timing and no unknown output after reset.
`timescale 1ns / 1ps
module sar_logic_tb;

  localparam real PERIOD = 8333.333;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision;
  logic       sample, strobe, valid;
  logic [9:0] dac_p, dac_n, data;
  real        input_code;  // differential input in LSB above zero scale
  integer     failures = 0;
  integer     unknowns = 0;
  integer     valids = 0;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // IDEAL COMPARATOR
  // top_p - top_n follows input - (dac_p weight - 512), so the decision compares the input with dac_p.
  always @(posedge strobe) decision <= input_code >= dac_p;

  always @(posedge clk) begin
    if (rst_n && (^{sample, strobe, dac_p, dac_n, data, valid}) === 1'bx) unknowns = unknowns + 1;
    if (dac_n !== ~dac_p) failures = failures + 1;
  end

  task automatic convert(input real code_in, input integer expected);
    input_code = code_in;
    @(posedge valid);
    valids = valids + 1;
    if (data !== expected[9:0]) begin
      $display("input %0.1f: data %0d, expected %0d", code_in, data, expected);
      failures = failures + 1;
    end
  endtask

  initial begin
    decision = 1'b0;
    input_code = 600.0;
    #(PERIOD * 1.5) rst_n = 1'b1;

    // The hold conversion after reset gives no valid.
    repeat (12) @(posedge clk);
    if (valids != 0 || sample) failures = failures + 1;

    // Sampling in clocks 0 and 1 of the first conversion.
    @(posedge clk);
    if (!sample) failures = failures + 1;

    convert(600.5, 600);
    convert(251.5, 251);
    convert(773.2, 773);
    convert(0.2, 0);
    convert(1023.7, 1023);
    convert(511.9, 511);
    convert(512.1, 512);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
