// Bubble-correcting thermometer to binary encoder, counted in registered groups.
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
  logic [2:0]        count [3];
  logic [2:0]        counted [3];   // registered count of each group of five levels

  // A lone bubble is outvoted by its two neighbours, and the ends see a one below and a zero above.
  assign padded = {1'b0, thermometer, 1'b1};

  always_comb begin
    for (int k = 0; k < LEVELS; k++)
      corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);
  end

  // The ones are counted in three groups of five ahead of the register and the groups are added
  // after it, because the whole count takes about 2.7 ns at the slow corner and D has the rest of
  // the cycle for the addition. D changes on the same edge as before.
  always_comb begin
    for (int group = 0; group < 3; group++) begin
      count[group] = '0;
      for (int k = 0; k < 5; k++)
        count[group] = count[group] + 3'(corrected[5*group + k]);
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int group = 0; group < 3; group++)
        counted[group] <= '0;
    end else begin
      for (int group = 0; group < 3; group++)
        counted[group] <= count[group];
    end
  end

  assign code = 4'(counted[0]) + 4'(counted[1]) + 4'(counted[2]);

endmodule
