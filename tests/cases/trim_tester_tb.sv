// Runs the trim tester on sar_logic with a comparator whose shorted-input decision is a table over trim codes.
`timescale 1ns / 1ps
module trim_tester_tb;

  localparam real PERIOD = 8333.333;
  localparam int  LIMIT_CLOCKS = 120;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        chip_rst_n;
  logic        decision = 1'b0;
  logic        sample, strobe, valid, done;
  logic [9:0]  dac_p, dac_n, data;
  logic [4:0]  trim;
  logic [31:0] decisions;       // decision at zero input for each trim code
  int          clocks = 0;
  int          trials = 0;

  sar_logic chip (.clk, .rst_n (chip_rst_n), .decision, .sample, .strobe, .dac_p, .dac_n, .data, .valid);

  trim_tester tester (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // At the preset the plates sit at the shorted input, so the table decides; later bits follow the DAC.
  always @(posedge strobe)
    decision <= (dac_p == 10'd512) ? decisions[trim] : dac_p < 10'd512;

  initial begin
    if (!$value$plusargs("decisions=%h", decisions))
      $fatal(1, "give +decisions=HEX");
    #(2 * PERIOD) rst_n = 1'b1;
  end

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (valid === 1'b1)
      trials <= trials + 1;
    if (done === 1'b1) begin
      $display("trials = %0d", trials);
      $display("tester_code = %0d", trim);
      $finish;
    end
    if (clocks > LIMIT_CLOCKS)
      $fatal(1, "the tester was not done after %0d clocks", LIMIT_CLOCKS);
  end

endmodule
