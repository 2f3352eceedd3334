// -------------------------------------------------------------------------
// int1.sv  first integrator with input sampling and DAC1
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module int1 (
  input  logic clk,
  input  logic pd,
  input  logic rst_int,
  input  logic selp,
  input  logic seln,
  input  real  vin,
  output real  x1
);

  // set by tmadc_model from the parameter file
  real vref, cin, cu, ci, cp;
  real gain[9];
  real tau, slew, phase2;
  real vos, in_err, dac_err;
  real q[4];
  real noise_rms;

  localparam int  STEPS     = 400;
  localparam real TABLE_TOP = 0.4;

  real             error_table[STEPS + 1];
  real             sample_rms;
  longint unsigned state;
  bit              spare_ready;
  real             spare;

  // -----------------------------------------------------------------------
  // setup
  // -----------------------------------------------------------------------
  // The gain table is small-signal gain, so the input error is its integral
  // over the output swing rather than x/A at one point.
  task automatic setup(input int seed);
    longint unsigned z;
    int  periods = 64;
    real weight  = 0.0;
    real total   = periods * (periods - 1) / 2.0;

    error_table[0] = 0.0;
    for (int i = 1; i <= STEPS; i++)
      error_table[i] = error_table[i - 1]
        + 0.5 * (1.0 / open_gain((i - 1) * TABLE_TOP / STEPS) + 1.0 / open_gain(i * TABLE_TOP / STEPS))
        * TABLE_TOP / STEPS;

    // Each of the 8 samples of period m weighs (N - 1 - m)^2 / G^2 in the
    // noise power of a conversion (Agnes, Bonizzoni and Maloberti,
    // "High-resolution multi-bit second-order incremental converter with
    // 1.5-uV residual offset and 94-dB SFDR", section 4), so the sample rms
    // is scaled to give noise_rms over 64 periods.
    for (int m = 0; m < periods; m++)
      weight += (periods - 1 - m) ** 2;
    sample_rms = noise_rms * $sqrt(8.0 * total * total / weight);

    z = longint'(seed) + 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    z = z ^ (z >> 31);
    state = (z == 0) ? 64'd1 : z;
    spare_ready = 1'b0;
  endtask

  function automatic real open_gain(input real x);
    real position = (x < 0.0 ? -x : x) / 0.05;
    int  i = int'($floor(position));
    if (i >= 8)
      return gain[8];
    return gain[i] + (gain[i + 1] - gain[i]) * (position - i);
  endfunction

  // summing-node error for output x, ota offset excluded
  function automatic real node_error(input real x);
    real magnitude = x < 0.0 ? -x : x;
    real position  = magnitude / TABLE_TOP * STEPS;
    int  i = int'($floor(position));
    real e;
    if (i >= STEPS)
      e = error_table[STEPS] + (magnitude - TABLE_TOP) / gain[8];
    else
      e = error_table[i] + (error_table[i + 1] - error_table[i]) * (position - i);
    return x < 0.0 ? -e : e;
  endfunction

  // -----------------------------------------------------------------------
  // noise source, xorshift64 and Box-Muller
  // -----------------------------------------------------------------------
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 6.283185307179586 * uniform();
    spare  = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // -----------------------------------------------------------------------
  // phi2 settling, slew then linear
  // -----------------------------------------------------------------------
  function automatic real unsettled(input real step);
    real size   = step < 0.0 ? -step : step;
    real corner = slew * tau;
    real left, slewing;
    if (size <= corner)
      left = size * $exp(-phase2 / tau);
    else begin
      slewing = (size - corner) / slew;
      if (slewing >= phase2)
        left = size - slew * phase2;
      else
        left = corner * $exp(-(phase2 - slewing) / tau);
    end
    return step < 0.0 ? -left : left;
  endfunction

  // -----------------------------------------------------------------------
  // one sub-period
  // -----------------------------------------------------------------------
  logic plus, minus;
  logic hold = 1'b1;
  logic sleep = 1'b1;

  always @(negedge clk) begin
    plus  <= selp;
    minus <= seln;
    hold  <= rst_int;
    sleep <= pd;
  end

  // Each phi1 starts from the shorted bottom plates, so the settling errors
  // are fractions of the full input and reference levels.
  always @(posedge clk) begin
    real sample, dac, charge, cs, target, next;

    if (sleep)
      x1 = 0.0;
    else if (hold)
      x1 = (1.0 + cp / ci) * vos;
    else begin
      sample = vin + q[0] + q[1] * vin + q[2] * vin ** 2 + q[3] * vin ** 3;
      if (sample_rms > 0.0)
        sample += sample_rms * gaussian();
      sample *= 1.0 - in_err;

      dac = 0.0;
      if (plus)  dac = -vref * (1.0 - dac_err);
      if (minus) dac =  vref * (1.0 - dac_err);

      // charge transfer with finite gain
      cs     = cin + cu;
      charge = cin * sample + cu * dac + cs * vos + (ci + cp) * node_error(x1);
      target = x1 + charge / ci;
      for (int k = 0; k < 4; k++)
        target = x1 + (charge - (ci + cp + cs) * node_error(target)) / ci;

      // The output error left at the end of phi2 is recovered in the next
      // phi1, except the charge that stays on the sampling caps as they open.
      next = target - unsettled(target - x1) * cs / (ci + cp + cs);
      x1 = next;
    end
  end

endmodule
