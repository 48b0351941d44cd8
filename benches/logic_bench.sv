// Self-checking bench of the converter logic on the real-number model, one channel a parameter file.
`timescale 1ps/1ps
module logic_channel #(
  parameter int CHANNEL = 0
);

  localparam int  LEVELS      = 15;
  localparam int  BITS        = 6;
  localparam int  PERIOD      = 2000;
  localparam int  FIRST_EDGE  = 1000;
  localparam int  CONVERSIONS = 4096;
  localparam int  RAMP        = 600;
  localparam int  CYCLES      = 34;
  localparam int  PRINTED     = 10;
  localparam real FULL_SCALE  = 0.4;
  localparam real EDGE_PS     = 100.0;

  typedef enum int {START_RESET, ABORT_RESET, SEARCH, CODES, FAULTS, STEPS, RAMPS, BUBBLES, HELD, GROUPS} group_t;

  // MODEL AND LOGIC
  real         inp;
  real         inn;
  logic        clock = 1'b1;
  logic        reset_n = 1'b0;
  logic        start = 1'b1;
  logic [14:0] therm;
  logic        clkout;
  logic [14:0] bubble = '0;
  logic [14:0] decision;
  logic        cal;
  logic        done;
  logic [14:0] fault;
  logic [89:0] trim;
  logic [3:0]  code;

  // Icarus passes no string parameter down a level, so each channel names its file here.
  if (CHANNEL == 0) begin : nominal
    flash_model #(.PARAMETERS("nominal.parameters"), .SEED(1)) model (
      .inp (inp), .inn (inn), .clock (clock), .cal (cal), .trim (trim), .therm (therm), .clkout (clkout));
  end else if (CHANNEL == 1) begin : spread
    flash_model #(.PARAMETERS("spread.parameters"), .SEED(2)) model (
      .inp (inp), .inn (inn), .clock (clock), .cal (cal), .trim (trim), .therm (therm), .clkout (clkout));
  end else begin : ends
    flash_model #(.PARAMETERS("ends.parameters"), .SEED(3)) model (
      .inp (inp), .inn (inn), .clock (clock), .cal (cal), .trim (trim), .therm (therm), .clkout (clkout));
  end

  string parameter_file = CHANNEL == 0 ? "nominal.parameters" : CHANNEL == 1 ? "spread.parameters" : "ends.parameters";
  string values_file = CHANNEL == 0 ? "nominal.values" : CHANNEL == 1 ? "spread.values" : "ends.values";

  // Bubbles are forced on single bits, only in the bubble phase.
  assign decision = therm ^ bubble;

  converter_logic logic_under_test (
    .clock     (clkout),
    .reset_n   (reset_n),
    .cal_start (start),
    .restore   (1'b0),
    .stored    (90'd0),
    .decision  (decision),
    .cal       (cal),
    .done      (done),
    .fault     (fault),
    .trim      (trim),
    .code      (code)
  );

  always #(PERIOD / 2) clock = ~clock;

  // BENCH values_file
  // The run script copies these from the channel's parameter file in a fixed order.
  real common_mode_v;
  real instant_ps;
  real instant_slope_ps_per_v;
  real instant_curve_ps_per_v2;
  real follower_gain;
  real follower_cubic_per_v2;
  real noise_v;
  real reference [1:LEVELS];
  real offset [1:LEVELS];
  real step [1:LEVELS];
  real calibration_shift [1:LEVELS];
  bit  values_read = 0;

  bit values_good = 1;

  function automatic real read_value(int channel, string expected);
    string name;
    real   value = 0.0;
    if (values_good && ($fscanf(channel, "%s %f", name, value) != 2 || name != expected)) begin
      $display("ERROR %s: %s expected in %s", parameter_file, expected, values_file);
      values_good = 0;
    end
    return value;
  endfunction

  task automatic read_values();
    int channel;
    channel = $fopen(values_file, "r");
    if (channel == 0) begin
      $display("ERROR %s: cannot read %s", parameter_file, values_file);
      return;
    end
    common_mode_v = read_value(channel, "common_mode_v");
    instant_ps = read_value(channel, "instant_ps");
    instant_slope_ps_per_v = read_value(channel, "instant_slope_ps_per_v");
    instant_curve_ps_per_v2 = read_value(channel, "instant_curve_ps_per_v2");
    follower_gain = read_value(channel, "follower_gain");
    follower_cubic_per_v2 = read_value(channel, "follower_cubic_per_v2");
    noise_v = read_value(channel, "noise_v");
    for (int k = 1; k <= LEVELS; k++) begin
      reference[k] = read_value(channel, $sformatf("reference_%0d", k));
      offset[k] = read_value(channel, $sformatf("offset_%0d", k));
      step[k] = read_value(channel, $sformatf("step_%0d", k));
      calibration_shift[k] = read_value(channel, $sformatf("calibration_shift_%0d", k));
    end
    $fclose(channel);
    if (values_good && (follower_gain <= 0.0 || noise_v < 0.0)) begin
      $display("ERROR %s: follower_gain must be positive and noise_v not negative", parameter_file);
      values_good = 0;
    end
    values_read = values_good;
  endtask

  // THRESHOLDS
  // A purely differential input leaves the bus common mode and each comparator's common-mode
  // term at zero, so comparator k trips where the buffered difference meets its taps and trim.
  function automatic real buffered(real difference);
    return follower_gain * difference + follower_cubic_per_v2 * difference * difference * difference / 4.0;
  endfunction

  function automatic real threshold(int k, int trim_code);
    real target;
    real low = -1.0;
    real high = 1.0;
    real middle;
    target = reference[k] - reference[16 - k] + offset[k] + (trim_code - 31.5) * step[k];
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (buffered(middle) > target) high = middle;
      else                           low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  real thresholds [1:LEVELS];
  real centre [0:LEVELS];

  task automatic place_thresholds(logic [89:0] codes);
    for (int k = 1; k <= LEVELS; k++)
      thresholds[k] = threshold(k, codes[BITS*(k-1) +: BITS]);
    centre[0] = (-FULL_SCALE + thresholds[1]) / 2.0;
    for (int m = 1; m < LEVELS; m++)
      centre[m] = (thresholds[m] + thresholds[m+1]) / 2.0;
    centre[LEVELS] = (thresholds[LEVELS] + FULL_SCALE) / 2.0;
  endtask

  // Comparator noise may flip a decision within a few sigma of a threshold, so any code between
  // the counts at either side of that band is accepted there.
  function automatic int count_below(real level);
    int count = 0;
    for (int k = 1; k <= LEVELS; k++)
      if (thresholds[k] < level) count++;
    return count;
  endfunction

  // CHECKS
  int group_checks [GROUPS];
  int group_failures [GROUPS];
  int reset_unknowns = 0;
  int total_checks = 0;
  int total_failures = 0;
  bit finished = 0;

  function automatic string group_name(group_t group);
    case (group)
      START_RESET: return "start_through_reset";
      ABORT_RESET: return "reset_during_calibration";
      SEARCH:      return "search";
      CODES:       return "codes";
      FAULTS:      return "faults";
      STEPS:       return "steps";
      RAMPS:       return "ramps";
      BUBBLES:     return "bubbles";
      HELD:        return "trim_held";
      default:     return "none";
    endcase
  endfunction

  function automatic void check(group_t group, bit good, string detail);
    group_checks[group]++;
    if (!good) begin
      group_failures[group]++;
      if (group_failures[group] <= PRINTED)
        $display("FAIL %s %s: %s", parameter_file, group_name(group), detail);
    end
  endfunction

  // STIMULUS
  // Each conversion n has a differential level at its sampling instant. A ramp conversion moves
  // linearly from the level before, and a step conversion moves in a short edge midway.
  real    level [CONVERSIONS];
  bit     ramp [CONVERSIONS];
  bit     judged [CONVERSIONS];
  int     lowest [CONVERSIONS];
  int     highest [CONVERSIONS];
  logic [14:0] mask [CONVERSIONS];
  group_t judged_group [CONVERSIONS];
  real    guard;

  initial begin
    for (int n = 0; n < CONVERSIONS; n++) begin
      level[n] = 0.0;
      ramp[n] = 0;
      judged[n] = 0;
      mask[n] = '0;
    end
  end

  function automatic real instant_time(int n);
    return FIRST_EDGE + real'(PERIOD) * n + instant_ps;
  endfunction

  function automatic real difference_at(real now);
    int  next;
    real previous_time;
    real middle;
    next = $rtoi((now - FIRST_EDGE - instant_ps) / PERIOD) + 1;
    if (now < instant_time(0)) return level[0];
    if (next >= CONVERSIONS) return level[CONVERSIONS - 1];
    previous_time = instant_time(next - 1);
    if (ramp[next])
      return level[next - 1] + (level[next] - level[next - 1]) * (now - previous_time) / PERIOD;
    middle = previous_time + PERIOD / 2.0;
    if (now <= middle - EDGE_PS / 2.0) return level[next - 1];
    if (now >= middle + EDGE_PS / 2.0) return level[next];
    return level[next - 1] + (level[next] - level[next - 1]) * (now - middle + EDGE_PS / 2.0) / EDGE_PS;
  endfunction

  // The model reads its input history, so both sides are written every 2 ps.
  initial begin
    wait (values_read);
    forever begin
      inp = common_mode_v + difference_at($realtime) / 2.0;
      inn = common_mode_v - difference_at($realtime) / 2.0;
      #2;
    end
  end

  int conversion = -1;

  always @(negedge clock) begin
    conversion++;
    bubble = conversion < CONVERSIONS ? mask[conversion] : '0;
  end

  task automatic schedule(int n, real value, bit linear, group_t group, logic [14:0] forced);
    if (n >= CONVERSIONS) begin
      $display("ERROR %s: conversion %0d is beyond the bench's schedule", parameter_file, n);
      return;
    end
    level[n] = value;
    ramp[n] = linear;
    mask[n] = forced;
    judged[n] = 1;
    judged_group[n] = group;
    lowest[n] = count_below(value - guard);
    highest[n] = count_below(value + guard);
  endtask

  // CODE LATENCY
  // Conversion n samples at falling clock edge n, and its CLKOUT rises 1.5 ns later, when the
  // encoder registers its thermometer code, so D of conversion n is read 1 ps after that edge.
  bit seen_up [16];
  bit seen_down [16];
  int ramp_up_from;
  int ramp_down_from;
  int last_judged = -1;

  always @(posedge clkout) begin : read_code
    int n;
    int found;
    n = conversion;
    #1;
    if (n >= 0 && n < CONVERSIONS && judged[n]) begin
      found = code;
      check(judged_group[n], !$isunknown(code) && found >= lowest[n] && found <= highest[n],
            $sformatf("conversion %0d at %.4f V gave D %0d, expected %0d to %0d%s", n, level[n], code,
                      lowest[n], highest[n], mask[n] != 0 ? $sformatf(" with bubble %h", mask[n]) : ""));
      if (!$isunknown(code) && n >= ramp_up_from && n < ramp_up_from + RAMP) seen_up[code] = 1;
      if (!$isunknown(code) && n >= ramp_down_from && n < ramp_down_from + RAMP) seen_down[code] = 1;
    end
  end

  // RESET TEST
  // Every output bit is sampled 1 ps after time zero, every 100 ps after that and at each change,
  // and a bit that was ever unknown or floating counts once.
  logic [110:0] outputs;
  logic [110:0] unknown_seen = '0;

  assign outputs = {cal, done, fault, trim, code};

  function automatic void sample_outputs();
    for (int i = 0; i < 111; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_seen[i] = 1'b1;
  endfunction

  always @(outputs) if ($time > 0) sample_outputs();

  initial begin
    #1;
    forever begin
      sample_outputs();
      #100;
    end
  end

  // CALIBRATION WATCH
  int cal_rises = 0;
  int done_rises = 0;
  int clock_edges = 0;
  int cal_edge = -1;
  int cycles_read = -1;
  logic cal_before = 1'b0;
  logic done_before = 1'b0;

  always @(posedge clkout) begin
    clock_edges++;
    #1;
    if (cal === 1'b1 && cal_before !== 1'b1) begin
      cal_rises++;
      cal_edge = clock_edges;
    end
    if (done === 1'b1 && done_before !== 1'b1) begin
      done_rises++;
      if (cal_edge >= 0) cycles_read = clock_edges - cal_edge + 1;
      cal_edge = -1;
    end
    cal_before = cal;
    done_before = done;
  end

  function automatic logic [89:0] reset_codes();
    logic [89:0] codes;
    for (int k = 0; k < LEVELS; k++)
      codes[BITS*k +: BITS] = 6'd32;
    return codes;
  endfunction

  function automatic bit cleared();
    return cal === 1'b0 && done === 1'b0 && fault === '0 && trim === reset_codes();
  endfunction

  task automatic clocks(int count);
    repeat (count) @(posedge clkout);
    #1;
  endtask

  // SEQUENCE
  logic [89:0] calibrated;

  task automatic calibration_checks();
    real balance;
    real tolerance;
    int  found;
    logic [BITS-1:0] bits;
    int  least;
    int  most;
    for (int k = 1; k <= LEVELS; k++) begin
      // The search rounds to the code nearest the balance of normal operation, within half a step
      // and three noise sigmas of the decisions.
      balance = 31.5 - (offset[k] + calibration_shift[k]) / step[k];
      tolerance = 0.5 + 3.0 * noise_v / step[k];
      least = $rtoi($ceil(balance - tolerance));
      most = $rtoi($floor(balance + tolerance));
      if (least < 0) least = 0;
      if (most > 63) most = 63;
      if (balance + tolerance < 0.0) most = 0;
      if (balance - tolerance > 63.0) least = 63;
      // Icarus reads any variable part-select as unknown in $isunknown, so the code is copied first.
      bits = trim[BITS*(k-1) +: BITS];
      found = bits;
      check(CODES, !$isunknown(bits) && found >= least && found <= most,
            $sformatf("comparator %0d ended at code %0d, balance %.2f, expected %0d to %0d", k, found, balance, least, most));
      check(FAULTS, fault[k-1] === (found == 0 || found == 63),
            $sformatf("comparator %0d at code %0d has FAULT %b", k, found, fault[k-1]));
    end
  endtask

  task automatic wait_for_cal(int limit);
    for (int i = 0; i < limit && cal !== 1'b1; i++) clocks(1);
  endtask

  task automatic wait_for_done(int limit);
    for (int i = 0; i < limit && done !== 1'b1; i++) clocks(1);
  endtask

  initial begin : run
    int rises;
    int n;
    int m;

    read_values();
    if (!values_read) begin
      finished = 1;
    end else begin
      guard = 6.0 * noise_v / follower_gain + 0.0001;

      // CAL_START held high from time zero through reset
      #20000 reset_n = 1'b1;
      #40000 start = 1'b0;
      #40000;
      check(START_RESET, cal_rises == 0 && cleared(),
            $sformatf("CAL rose %0d times, outputs %h", cal_rises, outputs));

      // Reset during a search, with CAL_START held high through it
      start = 1'b1;
      #4000 start = 1'b0;
      wait_for_cal(10);
      check(ABORT_RESET, cal === 1'b1, "no search after a CAL_START pulse");
      clocks(20);
      rises = cal_rises;
      reset_n = 1'b0;
      start = 1'b1;
      #10;
      check(ABORT_RESET, cleared(), $sformatf("outputs %h while reset is low", outputs));
      #9990 reset_n = 1'b1;
      clocks(20);
      check(ABORT_RESET, cal_rises == rises && cleared(),
            $sformatf("CAL rose %0d times after the reset, outputs %h", cal_rises - rises, outputs));
      start = 1'b0;
      clocks(5);

      // Calibration
      #333 start = 1'b1;
      #3000 start = 1'b0;
      wait_for_cal(10);
      check(SEARCH, cal === 1'b1, "no search after a CAL_START pulse");
      wait_for_done(CYCLES + 10);
      clocks(1);
      check(SEARCH, done === 1'b1 && cal === 1'b0 && cycles_read == CYCLES,
            $sformatf("DONE %b and CAL %b, %0d cycles from CAL to DONE, %0d expected", done, cal, cycles_read, CYCLES));
      check(SEARCH, done_rises == 1 && cal_rises == rises + 1,
            $sformatf("CAL rose %0d and DONE %0d times in all", cal_rises, done_rises));
      calibration_checks();
      calibrated = trim;
      $display("NOTE %s codes %s fault %h", parameter_file, codes_text(calibrated), fault);
      place_thresholds(calibrated);

      // Full-scale steps, then steps between code centres, both ways
      n = conversion + 3;
      for (int i = 0; i < 16; i++) begin
        schedule(n, i % 2 ? FULL_SCALE : -FULL_SCALE, 0, STEPS, '0);
        n++;
      end
      for (int i = 0; i < 16; i++) begin
        schedule(n, centre[i % 2 ? LEVELS - i / 2 : i / 2], 0, STEPS, '0);
        n++;
      end
      for (int i = 0; i < 16; i++) begin
        schedule(n, centre[i % 2 ? i / 2 : LEVELS - i / 2], 0, STEPS, '0);
        n++;
      end

      // Slow ramps up and down over the full scale
      ramp_up_from = n;
      for (int i = 0; i < RAMP; i++) begin
        schedule(n, -FULL_SCALE + 2.0 * FULL_SCALE * i / (RAMP - 1), i > 0, RAMPS, '0);
        n++;
      end
      ramp_down_from = n;
      for (int i = 0; i < RAMP; i++) begin
        schedule(n, FULL_SCALE - 2.0 * FULL_SCALE * i / (RAMP - 1), i > 0, RAMPS, '0);
        n++;
      end

      // Single bubbles at every position. A bubble next to the top one or the lowest zero reads the
      // same as one on the other side of a code two apart, so there one code either way is accepted.
      for (m = 0; m <= LEVELS; m++) begin
        schedule(n, centre[m], 0, BUBBLES, '0);
        n++;
        for (int j = 0; j < LEVELS; j++) begin
          if (j <= m - 2 || j >= m + 1) begin
            schedule(n, centre[m], 0, BUBBLES, 15'(1) << j);
            if (j == m - 2 || j == m + 1) begin
              lowest[n] = m > 0 ? m - 1 : 0;
              highest[n] = m < LEVELS ? m + 1 : LEVELS;
            end
            n++;
          end
        end
      end
      last_judged = n - 1;

      while (conversion <= last_judged) clocks(1);
      clocks(2);
      for (int i = 0; i < 16; i++) begin
        check(RAMPS, seen_up[i], $sformatf("code %0d never seen on the rising ramp", i));
        check(RAMPS, seen_down[i], $sformatf("code %0d never seen on the falling ramp", i));
      end
      check(HELD, trim === calibrated && done === 1'b1 && cal === 1'b0 && done_rises == 1,
            $sformatf("codes %s, DONE %b, CAL %b at the end", codes_text(trim), done, cal));
      foreach (unknown_seen[i])
        if (unknown_seen[i]) reset_unknowns++;
      for (int g = 0; g < GROUPS; g++) begin
        $display("GROUP %s %s checks %0d failures %0d", parameter_file, group_name(group_t'(g)), group_checks[g], group_failures[g]);
        total_checks += group_checks[g];
        total_failures += group_failures[g];
      end
      $display("UNKNOWN %s %0d", parameter_file, reset_unknowns);
      finished = 1;
    end
  end

  function automatic string codes_text(logic [89:0] codes);
    string text = "";
    for (int k = 0; k < LEVELS; k++)
      text = {text, k ? " " : "", $sformatf("%0d", codes[BITS*k +: BITS])};
    return text;
  endfunction

endmodule

module logic_bench;

  localparam longint LIMIT = 64'd20_000_000;

  logic_channel #(.CHANNEL(0)) nominal ();
  logic_channel #(.CHANNEL(1)) spread ();
  logic_channel #(.CHANNEL(2)) ends ();

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  initial begin
    fork
      wait (nominal.finished && spread.finished && ends.finished);
      #(LIMIT);
    join_any
    if (!(nominal.finished && spread.finished && ends.finished)) begin
      $display("ERROR the channels did not finish within %0d ps", LIMIT);
      $finish;
    end
    if (!(nominal.values_read && spread.values_read && ends.values_read)) $finish;
    checks = nominal.total_checks + spread.total_checks + ends.total_checks;
    failures = nominal.total_failures + spread.total_failures + ends.total_failures;
    unknowns = nominal.reset_unknowns + spread.reset_unknowns + ends.reset_unknowns;
    $display("SUMMARY checks %0d failures %0d reset_unknowns %0d", checks, failures, unknowns);
    $display("END");
    $finish;
  end

endmodule
