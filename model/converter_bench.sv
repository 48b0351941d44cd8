// Near-Nyquist tone or slow ramp through the model and the converter logic after its calibration.
// Icarus passes no module parameter on to a string parameter below it, so the parameter file and
// the seed come as macros (PARAMETERS, SEED), the code file as the plusarg +codes=PATH, and +ramp
// chooses the ramp.
`timescale 1ps/1ps
module converter_bench;

  localparam real PERIOD_PS    = 2000.0;
  localparam int  SAMPLES      = 256;
  localparam int  BIN          = 127;
  localparam real AMPLITUDE_V  = 0.2;    // per side, 0.8 Vpp differential
  localparam real COMMON_V     = 0.05;
  localparam real PHASE        = 0.3;
  localparam real UPDATE_PS    = 2.0;
  localparam int  DONE_LIMIT   = 200;    // cycles from CAL_START
  localparam int  SETTLE       = 8;      // cycles after DONE before the first code is kept
  localparam real RAMP_LOW_V   = -0.45;  // differential
  localparam real RAMP_STEP_V  = 0.0005; // a conversion
  localparam int  RAMP_COUNT   = 1800;

  real         inp;
  real         inn;
  logic        clock = 1'b1;
  logic        clkout;
  logic        reset_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        cal;
  logic        done;
  logic [14:0] fault;
  logic [89:0] trim;
  logic [14:0] therm;
  logic [3:0]  code;

  flash_model #(.PARAMETERS(`PARAMETERS), .SEED(`SEED)) model (
    .inp    (inp),
    .inn    (inn),
    .clock  (clock),
    .cal    (cal),
    .trim   (trim),
    .therm  (therm),
    .clkout (clkout)
  );

  converter_logic logic_block (
    .clock     (clkout),
    .reset_n   (reset_n),
    .cal_start (cal_start),
    .restore   (1'b0),
    .stored    (90'b0),
    .decision  (therm),
    .cal       (cal),
    .done      (done),
    .fault     (fault),
    .trim      (trim),
    .code      (code)
  );

  // CLOCK AND STIMULUS
  // The ramp moves one step a conversion, so conversion n of the record samples RAMP_LOW_V + n steps
  // at its nominal instant, and its start waits for the record.
  always #(PERIOD_PS / 2) clock = ~clock;

  bit  ramp;
  real ramp_start_ps = -1.0;

  initial begin
    real frequency;
    real difference;
    ramp = $test$plusargs("ramp");
    frequency = BIN / (SAMPLES * PERIOD_PS);
    forever begin
      if (!ramp)
        difference = 2.0 * AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * frequency * $realtime + PHASE);
      else if (ramp_start_ps < 0.0)
        difference = RAMP_LOW_V;
      else
        difference = RAMP_LOW_V + RAMP_STEP_V * ($realtime - ramp_start_ps) / PERIOD_PS;
      inp = COMMON_V + difference / 2.0;
      inn = COMMON_V - difference / 2.0;
      #(UPDATE_PS);
    end
  end

  // SEQUENCE
  string path;
  int    file;

  initial begin
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "converter_bench: no +codes=PATH");
    #6000 reset_n = 1'b1;
    #14000 cal_start = 1'b1;
    #3000 cal_start = 1'b0;
    for (int n = 0; n < DONE_LIMIT && done !== 1'b1; n++) @(posedge clkout);
    if (done !== 1'b1) $fatal(1, "converter_bench: calibration did not finish within %0d cycles", DONE_LIMIT);
    for (int k = 0; k < 15; k++)
      $display("trim_code_%0d = %0d", k + 1, trim[6 * k +: 6]);
    $display("fault_count = %0d", $countones(fault));
    repeat (SETTLE) @(posedge clkout);

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "converter_bench: cannot write %s", path);
    if (ramp) begin
      @(negedge clock) ramp_start_ps = $realtime;
      for (int n = 0; n < RAMP_COUNT; n++) begin
        @(posedge clkout);
        #1;
        if ($isunknown(code)) $fatal(1, "converter_bench: D is unknown at conversion %0d", n);
        $fdisplay(file, "%.6f %0d", RAMP_LOW_V + RAMP_STEP_V * n, code);
      end
    end else begin
      for (int n = 0; n < SAMPLES; n++) begin
        @(posedge clkout);
        #1;
        if ($isunknown(code)) $fatal(1, "converter_bench: D is unknown at sample %0d", n);
        $fdisplay(file, "%0d", code);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
