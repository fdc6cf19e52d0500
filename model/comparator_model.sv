// Comparator with a trimmed input offset and Gaussian input noise, decided on the strobe's rise.
module comparator_model (
  input  real        plus,      // top_p
  input  real        minus,     // top_n
  input  logic       strobe,
  input  logic [4:0] trim,
  output logic       decision   // 1 while plus exceeds minus by more than the offset
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int TRIM_BITS = 5;
  localparam real TWO_PI = 6.283185307179586;

  real    offset_zero;          // volts at trim code 0
  real    trim_weight [TRIM_BITS];
  real    trim_curvature;       // volts a code squared
  real    noise;                // rms volts at the input, a .noise estimate
  integer seed;
  logic   loaded = 1'b0;

  // The converter model reads the parameter file and hands the comparator its share.
  task automatic load(input real zero, input real weight_0, input real weight_1, input real weight_2,
                      input real weight_3, input real weight_4, input real curvature, input real rms,
                      input integer first_seed);
    offset_zero = zero;
    trim_weight[0] = weight_0;
    trim_weight[1] = weight_1;
    trim_weight[2] = weight_2;
    trim_weight[3] = weight_3;
    trim_weight[4] = weight_4;
    trim_curvature = curvature;
    noise = rms;
    seed = first_seed;
    if (noise < 0.0)
      $fatal(1, "model parameters: comparator_noise_v is negative");
    loaded = 1'b1;
  endtask

  // GAUSSIAN DRAW
  // Box-Muller on two uniform draws of the seeded $random sequence, so every run with the same
  // seed sees the same noise.
  function automatic real uniform;
    integer draw;
    draw = $random(seed);
    return ($itor(draw) + 2147483648.5) / 4294967297.0;
  endfunction

  function automatic real gaussian;
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

  // The offset bends with the square of the code. Each weight, measured with its bit set alone,
  // holds that bit's own share of the bend, so only the pairs of set bits add to it.
  function automatic real offset(input logic [TRIM_BITS-1:0] code);
    real sum;
    real pairs;
    sum = offset_zero;
    pairs = $itor(code) * $itor(code);
    for (int k = 0; k < TRIM_BITS; k++)
      if (code[k]) begin
        sum += trim_weight[k];
        pairs -= $itor(1 << (2 * k));
      end
    return sum + trim_curvature * pairs;
  endfunction

  // DECISION
  always @(posedge strobe)
    if (loaded) begin
      if ((^trim) === 1'bx)
        decision <= 1'bx;
      else
        decision <= (plus - minus + noise * gaussian()) > offset(trim);
    end

endmodule
