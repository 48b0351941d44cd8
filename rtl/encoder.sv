// Bubble-correcting thermometer to binary encoder with a registered output.
`timescale 1ps/1ps
module encoder #(
  parameter int LEVELS = 15
) (
  input  logic              clock,
  input  logic              reset_n,
  input  logic [LEVELS-1:0] thermometer,
  output logic [3:0]        code
);

  logic [LEVELS-1:0] corrected;
  logic [LEVELS+1:0] padded;
  logic [3:0]        count;

  // A lone bubble is outvoted by its two neighbours, and the ends see a one below and a zero above.
  assign padded = {1'b0, thermometer, 1'b1};

  always_comb begin
    for (int k = 0; k < LEVELS; k++)
      corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);
  end

  always_comb begin
    count = '0;
    for (int k = 0; k < LEVELS; k++)
      count = count + 4'(corrected[k]);
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) code <= '0;
    else          code <= count;
  end

endmodule
