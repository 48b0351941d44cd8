// Slow differential ramp through the model at trim code 32, one line a conversion.
// Icarus passes no module parameter on to a string parameter below it, so the file comes as a macro.
`timescale 1ps/1ps
module model_ramp #(
  parameter int    CONVERSIONS = 1800,
  parameter real   START_V     = -0.45,
  parameter real   STEP_V      = 0.0005
);

  real         inp;
  real         inn;
  real         difference;
  logic        clock = 1'b1;
  logic        clkout;
  logic [14:0] therm;

  flash_model #(.PARAMETERS(`PARAMETERS)) model (
    .inp    (inp),
    .inn    (inn),
    .clock  (clock),
    .cal    (1'b0),
    .trim   ({15{6'd32}}),
    .therm  (therm),
    .clkout (clkout)
  );

  always #1000 clock = ~clock;

  // The ramp moves by one step a conversion, in 2 ps steps.
  initial begin
    for (longint t = 0; t <= (CONVERSIONS + 2) * 2000; t += 2) begin
      difference = START_V + STEP_V * (t - 1000) / 2000.0;
      inp = 0.05 + difference / 2.0;
      inn = 0.05 - difference / 2.0;
      #2;
    end
  end

  // Conversion n samples at the falling edge 1000 + 2000 n ps and its code is read at the next CLKOUT.
  initial begin
    @(posedge clkout);
    for (int n = 0; n < CONVERSIONS; n++) begin
      $display("conversion %0d %.6f %b", n, START_V + STEP_V * n, therm);
      @(posedge clkout);
    end
    $finish;
  end

endmodule
