// Converter logic with one input vector and the outputs in words of at most 32 bits for ngspice's d_cosim.
`timescale 1ps/1ps
module cosim (
  input  logic [17:0] inputs,   // {CLKOUT, RST_N, CAL_START, THERM[15:1]}
  output logic [14:0] word3,    // {DONE, CAL, FAULT[14:2]}
  output logic [31:0] word2,    // {FAULT[1:0], TRIM[89:60]}
  output logic [31:0] word1,    // TRIM[59:28]
  output logic [31:0] word0     // {TRIM[27:0], D[3:0]}
);

  logic        cal;
  logic        done;
  logic [14:0] fault;
  logic [89:0] trim;
  logic [3:0]  code;
  logic        restore;
  logic [89:0] stored;

  // Stored trim codes stand in for the product's non-volatile store, given as +trim=HEX.
  initial begin
    stored  = '0;
    restore = $value$plusargs("trim=%h", stored);
  end

  converter_logic logic_core (
    .clock     (inputs[17]),
    .reset_n   (inputs[16]),
    .cal_start (inputs[15]),
    .restore   (restore),
    .stored    (stored),
    .decision  (inputs[14:0]),
    .cal       (cal),
    .done      (done),
    .fault     (fault),
    .trim      (trim),
    .code      (code)
  );

  // ngspice's Icarus bridge passes at most 32 bits a port and joins the output ports in their order,
  // most significant bit first, so the 111 output bits are split into four ports.
  assign {word3, word2, word1, word0} = {done, cal, fault, trim, code};

endmodule
