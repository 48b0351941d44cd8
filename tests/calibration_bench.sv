// Self-checking bench of the converter logic with behavioural comparators, one case file a run.
`timescale 1ps/1ps
module calibration_bench;

  localparam int PERIOD = 2000;
  localparam int LEVELS = 15;
  localparam int STARTS = 4;

  typedef enum {BALANCE, HIGH, LOW, UNKNOWN, FLOATING} behaviour_t;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [14:0] decision;
  logic [14:0] word3;
  logic [31:0] word2;
  logic [31:0] word1;
  logic [31:0] word0;
  logic [110:0] outputs;

  logic        done;
  logic        cal;
  logic [14:0] fault;
  logic [89:0] trim;
  logic [3:0]  code;

  cosim logic_under_test (
    .inputs ({clock, reset_n, start, decision}),
    .word3  (word3),
    .word2  (word2),
    .word1  (word1),
    .word0  (word0)
  );

  assign outputs = {word3, word2, word1, word0};
  assign {done, cal, fault, trim, code} = outputs;

  // CASE
  string      case_path;
  string      error = "";
  int         cycles = 0;
  int         reset_release = -1;
  int         start_count = 0;
  longint     start_rise [STARTS];
  longint     start_fall [STARTS];
  behaviour_t behaviour [LEVELS];
  real        balance [LEVELS];
  string      disturbance [LEVELS];
  longint     disturbed_from [LEVELS];
  longint     disturbed_to [LEVELS];
  int         defined [LEVELS];

  bit         want_cleared = 0;
  longint     cleared_time;
  bit         want_calibrations = 0;
  int         calibrations_expected;
  bit         want_cycles = 0;
  int         cycles_expected;
  bit         want_done = 0;
  int         done_expected;
  bit         want_codes = 0;
  int         codes_expected [LEVELS];
  bit         want_fault = 0;
  logic [14:0] fault_expected;
  bit         want_d = 0;
  int         d_expected;

  function automatic void fail_case(string reason);
    if (error == "")
      error = reason;
  endfunction

  task automatic read_case();
    int    channel;
    int    line_number;
    string line;
    string key;
    string word;
    int    count;
    int    k;
    longint first;
    longint second;
    real   value;
    int    c [LEVELS];

    for (int i = 0; i < LEVELS; i++) begin
      behaviour[i]    = BALANCE;
      balance[i]      = 0.0;
      disturbance[i]    = "";
      disturbed_from[i] = -1;
      disturbed_to[i]   = -1;
      defined[i]      = 0;
    end
    if (!$value$plusargs("case=%s", case_path)) begin
      fail_case("no +case given");
      return;
    end
    channel = $fopen(case_path, "r");
    if (channel == 0) begin
      fail_case({"cannot read ", case_path});
      return;
    end
    line_number = 0;
    while (!$feof(channel)) begin
      line = "";
      if ($fgets(line, channel) == 0)
        break;
      line_number++;
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
        continue;
      if (key == "cycles") begin
        if ($sscanf(line, "%s %d", key, cycles) != 2 || cycles < 1)
          fail_case($sformatf("line %0d: cycles needs a count", line_number));
      end else if (key == "reset_release") begin
        if ($sscanf(line, "%s %d", key, reset_release) != 2 || reset_release < 0)
          fail_case($sformatf("line %0d: reset_release needs a time", line_number));
      end else if (key == "start") begin
        if ($sscanf(line, "%s %d %d", key, first, second) != 3 || second <= first || start_count == STARTS
            || first < (start_count == 0 ? 0 : start_fall[start_count-1] + 1))
          fail_case($sformatf("line %0d: start needs a rise after the last fall and a later fall", line_number));
        else begin
          start_rise[start_count] = first;
          start_fall[start_count] = second;
          start_count++;
        end
      end else if (key == "comparator") begin
        count = $sscanf(line, "%s %d %s", key, k, word);
        if (count != 3 || k < 1 || k > LEVELS) begin
          fail_case($sformatf("line %0d: comparator needs a number from 1 to 15 and a behaviour", line_number));
        end else if (word == "balance") begin
          count = $sscanf(line, "%s %d %s %f %s %d %d", key, k, word, value, word, first, second);
          if (count == 4 || (count == 7 && (word == "unknown" || word == "inverted") && second > first)) begin
            behaviour[k-1] = BALANCE;
            balance[k-1] = value;
            if (count == 7) begin
              disturbance[k-1] = word;
              disturbed_from[k-1] = first;
              disturbed_to[k-1] = second;
            end
            defined[k-1]++;
          end else begin
            fail_case($sformatf("line %0d: balance needs a value in codes", line_number));
          end
        end else if (word == "high" || word == "low" || word == "unknown" || word == "floating") begin
          behaviour[k-1] = word == "high" ? HIGH : word == "low" ? LOW : word == "unknown" ? UNKNOWN : FLOATING;
          defined[k-1]++;
        end else begin
          fail_case($sformatf("line %0d: no behaviour %s", line_number, word));
        end
      end else if (key == "expect_cleared") begin
        want_cleared = $sscanf(line, "%s %d", key, cleared_time) == 2;
        if (!want_cleared)
          fail_case($sformatf("line %0d: expect_cleared needs a time", line_number));
      end else if (key == "expect_calibrations") begin
        want_calibrations = $sscanf(line, "%s %d", key, calibrations_expected) == 2;
        if (!want_calibrations)
          fail_case($sformatf("line %0d: expect_calibrations needs a count", line_number));
      end else if (key == "expect_cycles") begin
        want_cycles = $sscanf(line, "%s %d", key, cycles_expected) == 2;
        if (!want_cycles)
          fail_case($sformatf("line %0d: expect_cycles needs a count", line_number));
      end else if (key == "expect_done") begin
        want_done = $sscanf(line, "%s %d", key, done_expected) == 2 && (done_expected == 0 || done_expected == 1);
        if (!want_done)
          fail_case($sformatf("line %0d: expect_done needs 0 or 1", line_number));
      end else if (key == "expect_codes") begin
        count = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", key,
                        c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], c[9], c[10], c[11], c[12], c[13], c[14]);
        want_codes = count == LEVELS + 1;
        foreach (c[i]) begin
          codes_expected[i] = c[i];
          if (c[i] < 0 || c[i] > 63)
            want_codes = 0;
        end
        if (!want_codes)
          fail_case($sformatf("line %0d: expect_codes needs fifteen codes from 0 to 63", line_number));
      end else if (key == "expect_fault") begin
        want_fault = $sscanf(line, "%s %h", key, fault_expected) == 2 && !$isunknown(fault_expected);
        if (!want_fault)
          fail_case($sformatf("line %0d: expect_fault needs a hexadecimal word", line_number));
      end else if (key == "expect_d") begin
        want_d = $sscanf(line, "%s %d", key, d_expected) == 2 && d_expected >= 0 && d_expected <= 15;
        if (!want_d)
          fail_case($sformatf("line %0d: expect_d needs a code from 0 to 15", line_number));
      end else begin
        fail_case($sformatf("line %0d: unknown key %s", line_number, key));
      end
    end
    $fclose(channel);
    if (cycles == 0)
      fail_case("no cycles");
    if (reset_release < 0)
      fail_case("no reset_release");
    foreach (defined[i])
      if (defined[i] != 1)
        fail_case($sformatf("comparator %0d is given %0d times, not once", i + 1, defined[i]));
  endtask

  // COMPARATORS
  // During CAL the comparator adds one unit on the output that a cleared bit steers to, so a test
  // at code C is made at C - 1/2. It reads high while that point lies below its balance, and a
  // window of time may make its decision unknown or inverted.
  function automatic logic model(int k, logic [89:0] bus, logic calibrating, longint now);
    real  point;
    logic reading;
    point = real'(bus[k*6 +: 6]) - (calibrating ? 0.5 : 0.0);
    case (behaviour[k])
      HIGH:     return 1'b1;
      LOW:      return 1'b0;
      UNKNOWN:  return 1'bx;
      FLOATING: return 1'bz;
      default: begin
        reading = point < balance[k] ? 1'b1 : 1'b0;
        if (now >= disturbed_from[k] && now <= disturbed_to[k])
          return disturbance[k] == "unknown" ? 1'bx : !reading;
        return reading;
      end
    endcase
  endfunction

  // The comparators decide at the falling clock edge, so the engine reads each decision half a cycle later.
  task automatic decide();
    for (int k = 0; k < LEVELS; k++)
      decision[k] = model(k, trim, cal, $time);
  endtask

  // WATCHES
  int     unknown_changes = 0;
  longint first_unknown = -1;
  int     cal_rises = 0;
  int     done_rises = 0;
  int     edge_count = 0;
  int     cal_edge = -1;
  int     cycles_bad = 0;
  int     cycles_read = -1;
  logic   cal_before = 1'b0;
  logic   done_before = 1'b0;

  always @(outputs) begin
    if ($time > 0 && $isunknown(outputs)) begin
      unknown_changes++;
      if (first_unknown < 0)
        first_unknown = $time;
    end
  end

  // Each calibration counts the rising clock edges from the one that raises CAL to the one that raises DONE.
  always @(posedge clock) begin
    edge_count++;
    #1;
    if ($isunknown(outputs) && first_unknown < 0)
      first_unknown = $time;
    if (cal === 1'b1 && cal_before !== 1'b1) begin
      cal_rises++;
      cal_edge = edge_count;
    end
    if (done === 1'b1 && done_before !== 1'b1) begin
      done_rises++;
      if (cal_edge >= 0) begin
        cycles_read = edge_count - cal_edge + 1;
        if (want_cycles && cycles_read != cycles_expected)
          cycles_bad++;
      end
      cal_edge = -1;
    end
    cal_before = cal;
    done_before = done;
  end

  // STIMULUS
  logic [110:0] cleared_read;
  bit           cleared_taken = 0;

  initial begin
    read_case();
    if (error != "") begin
      $display("FAIL case %s", error);
      $finish;
    end
    decide();
    fork
      forever begin
        #(PERIOD / 2) clock = 1'b1;
        #(PERIOD / 2) clock = 1'b0;
        decide();
      end
      begin
        #(reset_release) reset_n = 1'b1;
      end
      begin
        for (int s = 0; s < start_count; s++) begin
          #(start_rise[s] - $time) start = 1'b1;
          #(start_fall[s] - $time) start = 1'b0;
        end
      end
      if (want_cleared) begin
        #(cleared_time) cleared_read = outputs;
        cleared_taken = 1;
      end
    join_none
    #(longint'(cycles) * PERIOD);
    report();
    $finish;
  end

  // CHECKS
  function automatic string verdict(bit good);
    return good ? "PASS" : "FAIL";
  endfunction

  task automatic report();
    logic [110:0] reset_value;
    bit           good;
    string        detail;

    good = unknown_changes == 0 && first_unknown < 0;
    if (good)
      $display("PASS unknown: no output unknown after time zero");
    else
      $display("FAIL unknown: first at %0d ps, %0d changes to an unknown output", first_unknown, unknown_changes);

    if (want_cleared) begin
      reset_value = '0;
      for (int k = 0; k < LEVELS; k++)
        reset_value[4 + 6*k +: 6] = 6'd32;
      good = cleared_taken && cleared_read === reset_value;
      $display("%s cleared at %0d ps: %h against %h", verdict(good), cleared_time, cleared_read, reset_value);
    end

    if (want_calibrations) begin
      good = cal_rises == calibrations_expected && done_rises == calibrations_expected;
      $display("%s calibrations: CAL rose %0d and DONE rose %0d times, %0d expected",
               verdict(good), cal_rises, done_rises, calibrations_expected);
    end

    if (want_cycles) begin
      good = cycles_bad == 0 && cycles_read == cycles_expected;
      $display("%s cycles: %0d from CAL to DONE, %0d expected", verdict(good), cycles_read, cycles_expected);
    end

    if (want_done) begin
      good = done === 1'(done_expected) && cal === 1'b0;
      $display("%s done: DONE %b and CAL %b at the end, DONE %0d expected", verdict(good), done, cal, done_expected);
    end

    if (want_codes) begin
      good = 1;
      detail = "";
      for (int k = 0; k < LEVELS; k++) begin
        detail = {detail, $sformatf(" %0d", trim[6*k +: 6])};
        if (trim[6*k +: 6] !== 6'(codes_expected[k]))
          good = 0;
      end
      $display("%s codes:%s", verdict(good), detail);
    end

    if (want_fault) begin
      good = fault === fault_expected;
      $display("%s fault: %h, %h expected", verdict(good), fault, fault_expected);
    end

    if (want_d) begin
      good = code === 4'(d_expected);
      $display("%s d: %0d, %0d expected", verdict(good), code, d_expected);
    end
  endtask

endmodule
