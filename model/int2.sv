// -------------------------------------------------------------------------
// int2.sv  second integrator with C21 and DAC2
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module int2 (
  input  logic       clk,
  input  logic       pd,
  input  logic       rst_int,
  input  logic       s2,
  input  logic       i2,
  input  logic [6:0] d2,
  input  real        x1,
  output real        x2
);

  // set by tmadc_model from the parameter file
  real vref, c21, ci;
  real cd[7];
  real gain, settle, vos;

  logic       sample, transfer;
  logic       hold = 1'b1;
  logic       sleep = 1'b1;
  logic [6:0] level;
  real        held, target;

  // C21 takes x1 in phi1 of sub-period 0
  always @(negedge clk) begin
    sample   <= s2;
    transfer <= i2;
    level    <= d2;
    hold     <= rst_int;
    sleep    <= pd;
    if (s2)
      held = x1;
  end

  // Each i2 window leaves the same fraction of the step, so that settle of it
  // is left after the six windows, when the flash takes x2 in sub-period 6.
  always @(posedge clk) begin
    real charge, cs;

    if (sleep)
      x2 = 0.0;
    else if (hold)
      x2 = vos;
    else begin
      if (sample) begin
        cs     = c21;
        charge = c21 * held;
        for (int k = 0; k < 7; k++) begin
          cs     += cd[k];
          charge += level[k] ? -cd[k] * vref : cd[k] * vref;
        end
        charge += cs * vos + ci * x2 / gain;

        // charge transfer with finite gain
        target = (ci * x2 + charge) / (ci + (ci + cs) / gain);
      end
      if (transfer)
        x2 = target - settle ** (1.0 / 6.0) * (target - x2);
    end
  end

endmodule
