// Real-number model of the converter: DAC charge equations around the control logic.
module trimsar_model (
  input  real        input_p,   // volts at inp, after the source
  input  real        input_n,
  input  logic       clk,       // 120 kHz
  input  logic       rst_n,
  input  logic [4:0] trim,
  output logic [9:0] data,
  output logic       valid
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int BITS = 10;
  localparam real SECONDS = 1.0e-9;   // one time unit
  localparam real LSB_SHARE = 2.0 / 1024.0;

  // CONTROL AND COMPARATOR
  logic             sample;
  logic             strobe;
  logic             decision;
  logic [BITS-1:0]  dac_p;
  logic [BITS-1:0]  dac_n;
  real              plus;       // comparator inputs, with droop up to the next strobe
  real              minus;

  sar_logic control (
    .clk, .rst_n, .decision, .sample, .strobe, .dac_p, .dac_n, .data, .valid
  );

  comparator_model comparator (
    .plus, .minus, .strobe, .trim, .decision
  );

  // PARAMETER FILE
  string parameter_file;

  // Every lookup reads the whole file, so a line that does not parse stops the run whatever key
  // is asked for.
  function automatic real setting(input string key);
    integer file;
    integer count;
    integer found;
    string  line;
    string  name;
    string  extra;
    real    value;
    real    result;
    found = 0;
    result = 0.0;
    file = $fopen(parameter_file, "r");
    if (file == 0)
      $fatal(1, "model parameters: can't open %s", parameter_file);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "model parameters: can't read line '%s' of %s", line, parameter_file);
      if (name == key) begin
        found = found + 1;
        result = value;
      end
    end
    $fclose(file);
    if (found == 0)
      $fatal(1, "model parameters: %s is missing from %s", key, parameter_file);
    if (found > 1)
      $fatal(1, "model parameters: %s is given %0d times in %s", key, found, parameter_file);
    return result;
  endfunction

  real vdd;
  real weight_p [BITS];
  real weight_n [BITS];
  real total_p;                 // every capacitance on top_p, to bottom plates and fixed nodes
  real total_n;
  real tau_low, tau_mid, tau_high;            // seconds
  real tau_low_at, tau_mid_at, tau_high_at;   // top-plate volts where each was measured
  real droop_high, droop_high_rate;           // LSB over the window at full scale, and its rate
  real droop_low, droop_low_rate;
  real droop_window;                          // seconds
  logic loaded = 1'b0;

  initial begin
    if (!$value$plusargs("model_parameters=%s", parameter_file))
      $fatal(1, "model parameters: give +model_parameters=PATH");
    vdd = setting("vdd");
    total_p = setting("terminating_p") + setting("parasitic_p");
    total_n = setting("terminating_n") + setting("parasitic_n");
    for (int k = 0; k < BITS; k++) begin
      weight_p[k] = setting($sformatf("weight_p_%0d", k));
      weight_n[k] = setting($sformatf("weight_n_%0d", k));
      total_p += weight_p[k];
      total_n += weight_n[k];
    end
    if (!(vdd > 0.0 && total_p > 0.0 && total_n > 0.0))
      $fatal(1, "model parameters: vdd and the top-plate capacitances must be positive");
    tau_low = setting("tau_low_us") * 1.0e-6;
    tau_mid = setting("tau_mid_us") * 1.0e-6;
    tau_high = setting("tau_high_us") * 1.0e-6;
    tau_low_at = setting("tau_low_input_v");
    tau_mid_at = setting("tau_mid_input_v");
    tau_high_at = setting("tau_high_input_v");
    if (!(tau_low_at < tau_mid_at && tau_mid_at < tau_high_at))
      $fatal(1, "model parameters: the time constants must be given at rising inputs");
    if (tau_low < 0.0 || tau_mid < 0.0 || tau_high < 0.0)
      $fatal(1, "model parameters: a sampling time constant is negative");
    droop_high = setting("droop_high_lsb");
    droop_high_rate = setting("droop_high_rate");
    droop_low = setting("droop_low_lsb");
    droop_low_rate = setting("droop_low_rate");
    droop_window = setting("droop_window_s");
    if (!(droop_window > 0.0))
      $fatal(1, "model parameters: droop_window_s must be positive");
    comparator.load(setting("comparator_offset_zero_v"),
                    setting("comparator_trim_weight_v_0"), setting("comparator_trim_weight_v_1"),
                    setting("comparator_trim_weight_v_2"), setting("comparator_trim_weight_v_3"),
                    setting("comparator_trim_weight_v_4"), setting("comparator_trim_curvature_v"),
                    setting("comparator_noise_v"),
                    $rtoi(setting("noise_seed")));
    loaded = 1'b1;
  end

  // CHARGE EQUATIONS
  // A P bottom plate sits on VSS while its dac_p bit is 1 and on VDD while it is 0, and the
  // N side follows dac_n alike.
  real  plate_p = 0.0;          // top-plate volts
  real  plate_n = 0.0;
  logic [BITS-1:0] bottom_p = '0;   // driver inputs the plates last saw
  logic [BITS-1:0] bottom_n = '0;

  function automatic real kick(input logic negative, input logic [BITS-1:0] was, input logic [BITS-1:0] now);
    real moved;
    moved = 0.0;
    for (int k = 0; k < BITS; k++)
      if (was[k] !== now[k])
        moved += (now[k] ? -vdd : vdd) * (negative ? weight_n[k] : weight_p[k]);
    return moved / (negative ? total_n : total_p);
  endfunction

  always @(dac_p or dac_n or loaded)
    if (loaded && (^{dac_p, dac_n}) !== 1'bx) begin
      plate_p += kick(1'b0, bottom_p, dac_p);
      plate_n += kick(1'b1, bottom_n, dac_n);
      bottom_p = dac_p;
      bottom_n = dac_n;
      present();
    end

  // TRACKING
  // The input is taken as held between the values written to it. Each stretch is followed in
  // steps of half a time constant, with the time constant of the plate at the step's start, and
  // ends once the plate is within a picovolt of the input.
  function automatic real time_constant(input real volts);
    real a, b, c;
    if (volts <= tau_low_at)
      return tau_low;
    if (volts >= tau_high_at)
      return tau_high;
    a = tau_low * (volts - tau_mid_at) * (volts - tau_high_at)
        / ((tau_low_at - tau_mid_at) * (tau_low_at - tau_high_at));
    b = tau_mid * (volts - tau_low_at) * (volts - tau_high_at)
        / ((tau_mid_at - tau_low_at) * (tau_mid_at - tau_high_at));
    c = tau_high * (volts - tau_low_at) * (volts - tau_mid_at)
        / ((tau_high_at - tau_low_at) * (tau_high_at - tau_mid_at));
    return a + b + c;
  endfunction

  function automatic real track(input real plate, input real source, input real span);
    real tau;
    real step;
    while (span > 0.0 && (plate - source > 1.0e-12 || source - plate > 1.0e-12)) begin
      tau = time_constant(plate);
      if (tau <= 0.0)
        return source;
      step = span < tau / 2.0 ? span : tau / 2.0;
      plate = source + (plate - source) * $exp(-step / tau);
      span -= step;
    end
    return plate;
  endfunction

  real source_p;                // input held since the last tracking step
  real source_n;
  real tracked_at;              // time units

  task automatic follow;
    real span;
    span = ($realtime - tracked_at) * SECONDS;
    plate_p = track(plate_p, source_p, span);
    plate_n = track(plate_n, source_n, span);
    tracked_at = $realtime;
    source_p = input_p;
    source_n = input_n;
  endtask

  always @(posedge sample)
    if (loaded) begin
      tracked_at = $realtime;
      source_p = input_p;
      source_n = input_n;
      present();
    end

  always @(input_p or input_n)
    if (loaded && sample === 1'b1)
      follow();

  // HOLD AND DROOP
  // Droop is taken as a steady differential drift from the moment the switches open, at the
  // rate measured over the droop window for the held input.
  real  opened_at;              // time units
  real  drift_rate;             // volts a second on top_p - top_n
  logic holding = 1'b0;

  function automatic real droop_lsb(input real fraction);
    if (fraction >= 0.0)
      return droop_high * $exp(droop_high_rate * (fraction - 1.0));
    return droop_low * $exp(droop_low_rate * (-fraction - 1.0));
  endfunction

  always @(negedge sample)
    if (loaded) begin
      follow();
      opened_at = $realtime;
      drift_rate = droop_lsb((plate_p - plate_n) / vdd) * LSB_SHARE * vdd / droop_window;
      holding = 1'b1;
      present();
    end

  // COMPARATOR INPUTS
  // The strobe rises half a clock after the edge that moves the bottom plates, so the inputs
  // are set on that edge with the drift that the strobe will see.
  real rose_at = 0.0;
  real high_time = 0.0;

  always @(posedge clk) begin
    rose_at = $realtime;
    present();
  end

  always @(negedge clk)
    high_time = $realtime - rose_at;

  function automatic void present;
    real drift;
    drift = 0.0;
    if (holding && sample !== 1'b1)
      drift = drift_rate * ($realtime + high_time - opened_at) * SECONDS;
    plus = plate_p + drift / 2.0;
    minus = plate_n - drift / 2.0;
  endfunction

endmodule
