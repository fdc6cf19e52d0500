// Reset test of the SAR control: every output must be known from reset on.
`timescale 1ns / 1ps
module reset_tb;

  localparam real PERIOD_NS = 1.0e9 / 120.0e3;
  localparam int  OUTPUTS = 33;
  localparam int  CLOCKS = 48;

  logic       clk = 1'b0;
  logic       rst_n;        // starts unknown, as at power-up
  logic       decision;     // unknown until the first strobe
  logic [3:0] pattern = 4'b1011;
  logic       sample, strobe, valid;
  logic [9:0] dac_p, dac_n, data;
  logic [OUTPUTS - 1:0] outputs;
  logic [OUTPUTS - 1:0] unknown = '0;

  sar_logic dut (.*);

  assign outputs = {sample, strobe, dac_p, dac_n, data, valid};

  always #(PERIOD_NS / 2) clk = ~clk;

  // COMPARATOR STAND-IN
  always @(posedge strobe) begin
    decision <= pattern[3];
    pattern  <= {pattern[2:0], pattern[3] ^ pattern[2]};
  end

  // CHECK EVERY BIT BETWEEN EDGES
  task automatic check;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    #(PERIOD_NS / 8) rst_n = 1'b0;
    #1 check();
    #(2 * PERIOD_NS) rst_n = 1'b1;

    repeat (CLOCKS) begin
      @(posedge clk);
      #1 check();
      @(negedge clk);
      #1 check();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
