// -------------------------------------------------------------------------
// flash.sv  seven-threshold quantizer on x2
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module flash (
  input  logic       clk,
  input  logic       pd,
  input  logic       cmp,
  input  real        x2,
  output logic [6:0] therm
);

  // set by tmadc_model from the parameter file
  real threshold[7];

  logic fire;
  real  held;

  initial therm = '0;

  // x2 is sampled in phi1 of sub-period 6 and compared in its phi2
  always @(negedge clk) begin
    fire <= cmp && !pd;
    if (cmp)
      held = x2;
  end

  always @(posedge clk)
    if (fire)
      for (int i = 0; i < 7; i++)
        therm[i] <= held < threshold[i];

endmodule
