// Real-number model of the converter's analog core, from sampler input to thermometer code.
`timescale 1ps/1ps
module flash_model #(
  parameter string PARAMETERS = "model.parameters",
  parameter int    SEED       = 1
) (
  input  real         inp,
  input  real         inn,
  input  logic        clock,
  input  logic        cal,
  input  logic [89:0] trim,
  output logic [14:0] therm,
  output logic        clkout
);

  localparam int  LEVELS         = 15;
  localparam int  BITS           = 6;
  localparam int  NAMES          = 9 + 5 * LEVELS;
  localparam int  HISTORY        = 4096;
  localparam real DECISION_PS    = 250.0;
  localparam real CLKOUT_PS      = 1500.0;
  localparam real CLKOUT_HIGH_PS = 250.0;
  localparam real INPUT_SPAN_V   = 0.3;    // largest |u| that the wait for the instant covers

  // PARAMETERS
  real common_mode_v;
  real instant_ps, instant_slope_ps_per_v, instant_curve_ps_per_v2;
  real follower_shift_v, follower_gain, follower_cubic_per_v2;
  real strobe_ps;
  real noise_v;
  real reference         [1:LEVELS];
  real offset            [1:LEVELS];
  real step              [1:LEVELS];
  real calibration_shift [1:LEVELS];
  real common_mode       [1:LEVELS];

  string names  [NAMES];
  real   values [NAMES];
  int    counts [NAMES];
  logic  loaded = 1'b0;

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[name_index(name)];
  endfunction

  // A decimal number with an optional sign, fraction and exponent, nothing else.
  function automatic bit is_number(string text);
    int  i = 0;
    int  digits = 0;
    int  exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // PARAMETER FILE
  task automatic read_parameters();
    int    file;
    int    line_number = 0;
    int    fields;
    int    index;
    int    cut;
    string line;
    string name;
    string text;
    string extra;
    real   value;

    names[0] = "common_mode_v";
    names[1] = "instant_ps";
    names[2] = "instant_slope_ps_per_v";
    names[3] = "instant_curve_ps_per_v2";
    names[4] = "follower_shift_v";
    names[5] = "follower_gain";
    names[6] = "follower_cubic_per_v2";
    names[7] = "strobe_ps";
    names[8] = "noise_v";
    for (int k = 1; k <= LEVELS; k++) begin
      names[9 + 5 * (k - 1)]     = $sformatf("reference_%0d", k);
      names[9 + 5 * (k - 1) + 1] = $sformatf("offset_%0d", k);
      names[9 + 5 * (k - 1) + 2] = $sformatf("step_%0d", k);
      names[9 + 5 * (k - 1) + 3] = $sformatf("calibration_shift_%0d", k);
      names[9 + 5 * (k - 1) + 4] = $sformatf("common_mode_%0d", k);
    end
    for (int i = 0; i < NAMES; i++) counts[i] = 0;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "flash_model: cannot read parameter file %s", PARAMETERS);
    while ($fgets(line, file) > 0) begin
      line_number++;
      cut = -1;
      for (int i = 0; i < line.len(); i++)
        if (cut < 0 && line[i] == "#") cut = i;
      if (cut == 0) continue;
      if (cut > 0) line = line.substr(0, cut - 1);
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2)
        $fatal(1, "flash_model: %s line %0d is not one name and one value", PARAMETERS, line_number);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "flash_model: %s line %0d names unknown parameter %s", PARAMETERS, line_number, name);
      if (!is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "flash_model: %s line %0d gives %s the unparsed value %s", PARAMETERS, line_number, name, text);
      counts[index]++;
      if (counts[index] > 1)
        $fatal(1, "flash_model: %s line %0d repeats %s", PARAMETERS, line_number, name);
      values[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (counts[i] == 0) $fatal(1, "flash_model: %s does not give %s", PARAMETERS, names[i]);

    common_mode_v           = value_of("common_mode_v");
    instant_ps              = value_of("instant_ps");
    instant_slope_ps_per_v  = value_of("instant_slope_ps_per_v");
    instant_curve_ps_per_v2 = value_of("instant_curve_ps_per_v2");
    follower_shift_v        = value_of("follower_shift_v");
    follower_gain           = value_of("follower_gain");
    follower_cubic_per_v2   = value_of("follower_cubic_per_v2");
    strobe_ps               = value_of("strobe_ps");
    noise_v                 = value_of("noise_v");
    for (int k = 1; k <= LEVELS; k++) begin
      reference[k]         = value_of($sformatf("reference_%0d", k));
      offset[k]            = value_of($sformatf("offset_%0d", k));
      step[k]              = value_of($sformatf("step_%0d", k));
      calibration_shift[k] = value_of($sformatf("calibration_shift_%0d", k));
      common_mode[k]       = value_of($sformatf("common_mode_%0d", k));
    end
    if (noise_v < 0.0) $fatal(1, "flash_model: noise_v is negative");
    if (strobe_ps <= 0.0) $fatal(1, "flash_model: strobe_ps is not positive");
  endtask

  initial begin
    read_parameters();
    loaded = 1'b1;
  end

  // INPUT HISTORY
  real history_time     [HISTORY];
  real history_positive [HISTORY];
  real history_negative [HISTORY];
  int  newest = -1;

  always @(inp or inn) begin
    if (newest < 0 || history_time[newest] != $realtime) newest = (newest + 1) % HISTORY;
    history_time[newest]     = $realtime;
    history_positive[newest] = inp;
    history_negative[newest] = inn;
  end

  // Linear interpolation between the two stored points around time t.
  function automatic real input_at(real t, bit positive);
    int  later;
    int  earlier;
    real fraction;
    if (newest < 0) return positive ? inp : inn;
    later = newest;
    for (int n = 0; n < HISTORY - 1; n++) begin
      earlier = (later + HISTORY - 1) % HISTORY;
      if (history_time[later] <= t || history_time[earlier] > history_time[later]) break;
      if (history_time[earlier] <= t) begin
        fraction = (t - history_time[earlier]) / (history_time[later] - history_time[earlier]);
        return positive
          ? history_positive[earlier] + fraction * (history_positive[later] - history_positive[earlier])
          : history_negative[earlier] + fraction * (history_negative[later] - history_negative[earlier]);
      end
      later = earlier;
    end
    return positive ? history_positive[later] : history_negative[later];
  endfunction

  // SAMPLING INSTANT
  function automatic real instant_of(real u);
    return instant_ps + instant_slope_ps_per_v * u + instant_curve_ps_per_v2 * u * u;
  endfunction

  // The instant depends on the value it samples, so the two are solved together.
  function automatic real sampled(real edge_time, bit positive);
    real t = edge_time + instant_ps;
    real u;
    for (int n = 0; n < 20; n++) begin
      u = input_at(t, positive) - common_mode_v;
      t = edge_time + instant_of(u);
    end
    return input_at(t, positive);
  endfunction

  // HOLD BUFFER
  function automatic real bus(real u);
    return follower_shift_v + follower_gain * u + follower_cubic_per_v2 * u * u * u;
  endfunction

  // COMPARATORS
  integer seed_state = SEED;

  function automatic real noise();
    return noise_v * $dist_normal(seed_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real comparator_input(int k, real bus_positive, real bus_negative);
    return (bus_positive - reference[k]) - (bus_negative - reference[16 - k])
         - common_mode[k] * ((bus_positive + bus_negative) / 2.0 - follower_shift_v);
  endfunction

  real  edge_time;
  real  sample_wait;
  real  bus_positive;
  real  bus_negative;
  real  x;
  real  threshold;
  int   code;
  logic calibrating;
  logic [BITS-1:0] trim_code;
  logic [14:0] decision;

  initial therm = '0;

  always @(negedge clock) begin
    if (loaded) begin
      edge_time = $realtime;
      sample_wait = instant_ps + INPUT_SPAN_V * $abs(instant_slope_ps_per_v)
                  + INPUT_SPAN_V * INPUT_SPAN_V * $abs(instant_curve_ps_per_v2) + 2.0;
      if (sample_wait > 0.0) #(sample_wait);
      bus_positive = bus(sampled(edge_time, 1'b1) - common_mode_v);
      bus_negative = bus(sampled(edge_time, 1'b0) - common_mode_v);

      if (edge_time + instant_ps + strobe_ps > $realtime) #(edge_time + instant_ps + strobe_ps - $realtime);
      calibrating = cal;
      for (int k = 1; k <= LEVELS; k++) begin
        trim_code = trim[BITS * (k - 1) +: BITS];
        code = trim_code;
        if ($isunknown(trim_code) || $isunknown(calibrating)) begin
          decision[k - 1] = 1'bx;
        end else if (calibrating) begin
          x = 0.0;
          threshold = offset[k] + calibration_shift[k] + (code - 32) * step[k] + noise();
          decision[k - 1] = x > threshold;
        end else begin
          x = comparator_input(k, bus_positive, bus_negative);
          threshold = offset[k] + (code - 31.5) * step[k] + noise();
          decision[k - 1] = x > threshold;
        end
      end
      therm <= #(DECISION_PS) decision;
    end
  end

  // CLKOUT
  initial clkout = 1'b0;
  always @(negedge clock) clkout <= #(CLKOUT_PS) 1'b1;
  always @(posedge clkout) clkout <= #(CLKOUT_HIGH_PS) 1'b0;

endmodule
