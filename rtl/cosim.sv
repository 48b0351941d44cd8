// Converter logic with one input vector and the outputs in 32-bit words for ngspice's d_cosim.
`timescale 1ps/1ps
module cosim (
  input  logic [17:0] inputs,   // {CLKOUT, RST_N, CAL_START, THERM[15:1]}
  output logic [31:0] word2,    // {DONE, CAL, TRIM[89:60]}
  output logic [31:0] word1,    // TRIM[59:28]
  output logic [31:0] word0     // {TRIM[27:0], D[3:0]}
);

  logic        cal;
  logic        done;
  logic [89:0] trim;
  logic [3:0]  code;
  logic        restore;
  logic [89:0] stored;

  // Stored trim codes stand in for the product's non-volatile store, given as +trim=HEX.
  initial begin
    stored  = '0;
    restore = $value$plusargs("trim=%h", stored);
  end

  calibration engine (
    .clock    (inputs[17]),
    .reset_n  (inputs[16]),
    .start    (inputs[15]),
    .restore  (restore),
    .stored   (stored),
    .decision (inputs[14:0]),
    .cal      (cal),
    .done     (done),
    .trim     (trim)
  );

  encoder output_encoder (
    .clock       (inputs[17]),
    .reset_n     (inputs[16]),
    .thermometer (inputs[14:0]),
    .code        (code)
  );

  // ngspice's Icarus bridge passes one 32-bit word a port, so the 96 output bits are split into three ports.
  assign {word2, word1, word0} = {done, cal, trim, code};

endmodule
