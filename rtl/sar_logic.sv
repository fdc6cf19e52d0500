// Synchronous SAR control: twelve clocks a conversion, strobe gated from the inverted clock.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,  // 1 while top_p is above top_n
  output logic       sample,
  output logic       strobe,
  output logic [9:0] dac_p,
  output logic [9:0] dac_n,
  output logic [9:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_CLOCK = 4'd11;
  localparam logic [9:0] PRESET = 10'b10_0000_0000;

  logic [3:0] count;   // clock index within the conversion
  logic [3:0] next;
  logic       armed;   // low for the hold conversion after reset
  logic [9:0] code;
  logic       strobe_enable;

  assign next = (count == LAST_CLOCK) ? 4'd0 : count + 4'd1;

  // CYCLE COUNTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd0;
      armed <= 1'b0;
    end else begin
      count <= next;
      if (next == 4'd0)
        armed <= 1'b1;
    end
  end

  // SAR REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= PRESET;
    end else if (next == 4'd0) begin
      code <= PRESET;
    end else if (next >= 4'd3 && armed) begin
      // No strobe runs in the hold conversion after reset, so its decision is never taken.
      code[4'd12 - next] <= decision;
      code[4'd11 - next] <= 1'b1;
    end
  end

  // CODE REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= 10'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (next == 4'd0 && armed) begin
        data  <= {code[9:1], decision};
        valid <= 1'b1;
      end
    end
  end

  // SAMPLING AND STROBE ENABLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample        <= 1'b0;
      strobe_enable <= 1'b0;
    end else begin
      sample        <= (armed || next == 4'd0) && next < 4'd2;
      strobe_enable <= (armed || next == 4'd0) && next >= 4'd2;
    end
  end

  // The enable only changes while clk is high, so the gated strobe has no glitch.
  assign strobe = strobe_enable & ~clk;

  assign dac_p = code;
  assign dac_n = ~code;

endmodule
