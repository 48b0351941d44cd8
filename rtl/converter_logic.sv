// Calibration engine and output encoder of the converter.
`timescale 1ps/1ps
module converter_logic (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        cal_start,
  input  logic        restore,
  input  logic [89:0] stored,
  input  logic [14:0] decision,
  output logic        cal,
  output logic        done,
  output logic [14:0] fault,
  output logic [89:0] trim,
  output logic [3:0]  code
);

  logic        reset_copy_n;
  logic [14:0] thermometer;

  // A reset set low at time zero before any flop waits makes no falling edge on the port. The
  // engine copies its own reset for that, and the encoder takes this copy.
  always_comb reset_copy_n = reset_n;

  // An unknown comparator bit reaches the encoder as a zero, so D stays known. The engine sees
  // the bit as it is and reports it in FAULT during a calibration. In synthesis the read is the
  // bit itself.
  always_comb begin
    for (int k = 0; k < 15; k++)
      thermometer[k] = decision[k] === 1'b1;
  end

  calibration engine (
    .clock    (clock),
    .reset_n  (reset_n),
    .start    (cal_start),
    .restore  (restore),
    .stored   (stored),
    .decision (decision),
    .cal      (cal),
    .done     (done),
    .fault    (fault),
    .trim     (trim)
  );

  encoder output_encoder (
    .clock       (clock),
    .reset_n     (reset_copy_n),
    .thermometer (thermometer),
    .code        (code)
  );

endmodule
