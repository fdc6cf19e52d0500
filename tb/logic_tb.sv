// Self-checking bench of the SAR control around the model with ideal parameters.
`timescale 1ns / 1ps
module logic_tb;

  localparam real PERIOD_NS = 1.0e9 / 120.0e3;
  localparam int  CODES = 1024;
  localparam int  CONVERSION_CLOCKS = 12;
  localparam int  FIRST_VALID_CLOCKS = 2 * CONVERSION_CLOCKS;  // hold conversion, then the first sample

  real        vdd;
  real        lsb;
  real        input_p;
  real        input_n;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd0;
  logic [9:0] data;
  logic       valid;

  int failures = 0;
  int conversions = 0;
  int clocks_since_reset = 0;
  int last_code = -1;
  string vcd;

  trimsar_model model (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // CLOCK COUNT SINCE RESET
  always @(posedge clk or negedge rst_n)
    if (!rst_n) clocks_since_reset <= 0;
    else clocks_since_reset <= clocks_since_reset + 1;

  // The sampling switches must stay open through the hold conversion after reset.
  always @(posedge clk)
    if (rst_n && model.control.sample && clocks_since_reset < CONVERSION_CLOCKS) begin
      $display("sample raised %0d clocks after reset", clocks_since_reset);
      failures++;
    end

  always @(posedge clk)
    if (rst_n && model.control.dac_n !== ~model.control.dac_p) begin
      $display("dac_n is not the complement of dac_p at %0t", $time);
      failures++;
    end

  // STIMULUS
  function automatic real centre(input int code);
    return (code - CODES / 2 + 0.5) * lsb;
  endfunction

  task automatic apply(input real differential);
    input_p = vdd / 2 + differential / 2;
    input_n = vdd / 2 - differential / 2;
  endtask

  // One clock after each rising edge until valid is seen
  task automatic wait_valid;
    do begin
      @(posedge clk);
      #1;
    end while (valid !== 1'b1);
  endtask

  task automatic expect_code(input int expected, input string what);
    wait_valid();
    conversions++;
    if (data !== expected[9:0]) begin
      $display("%s: code %0d, expected %0d", what, data, expected);
      failures++;
    end
  endtask

  // Reset in the middle of a conversion, then check the first valid comes after exactly
  // the hold conversion and one sampled conversion.
  task automatic reset_midway(input int clocks_in, input int code);
    repeat (clocks_in) @(posedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #(PERIOD_NS / 8);
    if (valid !== 1'b0 || data !== 10'd0) begin
      $display("reset left valid %b and data %0d", valid, data);
      failures++;
    end
    apply(centre(code));
    #(PERIOD_NS);
    rst_n = 1'b1;
    wait_valid();
    conversions++;
    if (clocks_since_reset != FIRST_VALID_CLOCKS) begin
      $display("first valid %0d clocks after reset, expected %0d", clocks_since_reset, FIRST_VALID_CLOCKS);
      failures++;
    end
    if (data !== code[9:0]) begin
      $display("after reset: code %0d, expected %0d", data, code);
      failures++;
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    lsb = 2.0 * vdd / CODES;
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, logic_tb.model.control);
    end

    // RESET AND FIRST CONVERSION
    apply(centre(700));
    #(3 * PERIOD_NS) rst_n = 1'b1;

    expect_code(700, "first");

    // Each input is applied just after a valid and is sampled by the conversion that the same
    // edge starts, so its code is the one loaded at the next valid.

    // RAMP OVER EVERY CODE
    apply(centre(0));
    for (int code = 0; code < CODES; code++) begin
      expect_code(code, "ramp");
      if (code > 0 && data <= last_code) begin
        $display("ramp codes do not rise: %0d after %0d", data, last_code);
        failures++;
      end
      last_code = data;
      apply(centre(code + 1 < CODES ? code + 1 : 251));
    end

    // HALF SCALE AND BEYOND EITHER END OF THE RANGE
    expect_code(251, "negative half scale");
    apply(centre(773));
    expect_code(773, "positive half scale");
    apply(1.02 * vdd);
    expect_code(CODES - 1, "above full scale");
    apply(-1.02 * vdd);
    expect_code(0, "below full scale");

    // RESET IN MID-CONVERSION
    for (int clocks_in = 1; clocks_in < CONVERSION_CLOCKS; clocks_in += 2)
      reset_midway(clocks_in, 100 + 73 * clocks_in);

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
