// Production trim of the comparator offset from the MSB of conversions with the inputs shorted.
`timescale 1ns / 1ps
module trim_tester (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:0] data,         // chip data
  input  logic       valid,        // chip valid
  output logic       chip_rst_n,
  output logic [4:0] trim,
  output logic       done
);

  logic [2:0] step;                // trim bit on trial
  logic       kept;                // the MSB reads 0 while the offset is still positive

  assign kept = ~data[9];

  // RESET RELEASE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      chip_rst_n <= 1'b0;
    else
      chip_rst_n <= 1'b1;
  end

  // SEARCH
  // The chip throws away the first conversion after reset, so every valid conversion is taken
  // and each one decides the trial bit that was on the pins while it ran. A new trial reaches
  // the pins a clock into the next conversion, one and a half clocks before its MSB strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= 5'b10000;
      step <= 3'd4;
      done <= 1'b0;
    end else if (valid && !done) begin
      if (!kept)
        trim[step] <= 1'b0;
      if (step == 3'd0)
        done <= 1'b1;
      else begin
        trim[step - 3'd1] <= 1'b1;
        step <= step - 3'd1;
      end
    end
  end

endmodule


// Tester and control logic as one d_cosim block around the transistor comparator.
module trim_tester_cosim (
  input  logic [2:0]  inputs,      // clk, rst_n, decision
  output logic [26:0] outputs      // strobe, dac_p[9:0], dac_n[9:0], trim[4:0], done
);

  logic       chip_rst_n;
  logic       sample;
  logic [9:0] data;
  logic       valid;

  sar_logic chip (
    .clk      (inputs[2]),
    .rst_n    (chip_rst_n),
    .decision (inputs[0]),
    .sample   (sample),
    .strobe   (outputs[26]),
    .dac_p    (outputs[25:16]),
    .dac_n    (outputs[15:6]),
    .data     (data),
    .valid    (valid)
  );

  trim_tester tester (
    .clk        (inputs[2]),
    .rst_n      (inputs[1]),
    .data       (data),
    .valid      (valid),
    .chip_rst_n (chip_rst_n),
    .trim       (outputs[5:1]),
    .done       (outputs[0])
  );

endmodule


// Tester on the real-number model with the inputs shorted at mid-supply.
module trim_tester_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real HALF_NS = 4166.667;    // 120 kHz
  localparam int  LIMIT_CLOCKS = 120;

  real        common_mode;
  real        input_p;
  real        input_n;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       chip_rst_n;
  logic [4:0] trim;
  logic [9:0] data;
  logic       valid;
  logic       done;
  int         clocks = 0;

  trimsar_model chip (
    .input_p, .input_n, .clk, .rst_n (chip_rst_n), .trim, .data, .valid
  );

  trim_tester tester (.*);

  always #(HALF_NS) clk = ~clk;

  initial begin
    if (!$value$plusargs("common_mode=%f", common_mode))
      $fatal(1, "give +common_mode=VOLTS");
    input_p = common_mode;
    input_n = common_mode;
    #(3 * HALF_NS) rst_n = 1'b1;
  end

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (valid === 1'b1)
      $display("msb %0d at trim %0d", data[9], trim);
    if (done === 1'b1) begin
      $display("tester_code = %0d", trim);
      $finish;
    end
    if (clocks > LIMIT_CLOCKS)
      $fatal(1, "the tester was not done after %0d clocks", LIMIT_CLOCKS);
  end

endmodule
