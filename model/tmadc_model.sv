// -------------------------------------------------------------------------
// tmadc_model.sv  real-number model of the converter
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module tmadc_model
  import model_text::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        fast,
  input  real         vin,
  output logic [13:0] code,
  output logic        valid,
  output logic        busy
);

  logic       pd, rst_int, selp, seln, s2, i2, cmp;
  logic [6:0] d2, therm;
  real        x1, x2;

  adc_logic u_logic (
    .clk, .rst_n, .req, .fast, .therm,
    .pd, .rst_int, .selp, .seln, .s2, .i2, .cmp, .d2,
    .code, .valid, .busy
  );

  int1  u_int1  (.clk, .pd, .rst_int, .selp, .seln, .vin, .x1);
  int2  u_int2  (.clk, .pd, .rst_int, .s2, .i2, .d2, .x1, .x2);
  flash u_flash (.clk, .pd, .cmp, .x2, .therm);

  // =======================================================================
  // parameter file
  // =======================================================================
  string names[$];
  real   values[$];
  bit    seen[$];

  task automatic declare(input string name);
    names.push_back(name);
    values.push_back(0.0);
    seen.push_back(1'b0);
  endtask

  function automatic int index_of(input string name);
    foreach (names[i])
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real param(input string name);
    int i = index_of(name);
    if (i < 0)
      $fatal(1, "tmadc_model: no parameter %s", name);
    return values[i];
  endfunction

  task automatic read_params(input string path);
    int    file, i, line_number;
    string line, name, number;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tmadc_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      name   = field(line, 0);
      number = field(line, 1);
      if (name == "")
        continue;
      if (field(line, 2) != "" || !is_number(number))
        $fatal(1, "tmadc_model: %s line %0d unreadable: %s", path, line_number, line);
      i = index_of(name);
      if (i < 0)
        $fatal(1, "tmadc_model: %s line %0d unknown parameter %s", path, line_number, name);
      if (seen[i])
        $fatal(1, "tmadc_model: %s line %0d repeats %s", path, line_number, name);
      void'($sscanf(number, "%g", value));
      values[i] = value;
      seen[i] = 1'b1;
    end
    $fclose(file);
    foreach (names[k])
      if (!seen[k])
        $fatal(1, "tmadc_model: %s lacks parameter %s", path, names[k]);
    foreach (names[k])
      if (!in_range(names[k], values[k]))
        $fatal(1, "tmadc_model: %s gives %s = %g, out of range", path, names[k], values[k]);
  endtask

  // A failed block bench tends to leave a zero or a negative value.
  function automatic bit in_range(input string name, input real value);
    if (name == "cp1_f" || name == "noise_v" || name == "vref_drop_v")
      return value >= 0.0;
    // A switch kick can leave a plate a little past its level, so the phi1
    // errors may read slightly negative.
    if (name == "in_settle_err" || name == "dac_settle_err")
      return value > -0.01 && value < 1.0;
    if (name == "ota2_settle_err")
      return value >= 0.0 && value < 1.0;
    if (name.len() > 2 && name.substr(name.len() - 2, name.len() - 1) == "_f")
      return value > 0.0;
    if (name.len() > 9 && name.substr(0, 8) == "ota1_gain")
      return value > 0.0;
    if (name == "vref_v" || name == "ota2_gain" || name == "ota1_tau_s" || name == "ota1_slew_vps"
        || name == "phase1_s" || name == "phase2_s")
      return value > 0.0;
    return 1'b1;
  endfunction

  // =======================================================================
  // load the blocks
  // =======================================================================
  initial begin
    string path;
    int    seed, noise;

    declare("vref_v");
    declare("vref_drop_v");
    declare("cin_f");
    declare("cu_f");
    declare("ci1_f");
    declare("cp1_f");
    for (int k = 0; k <= 8; k++) declare($sformatf("ota1_gain_%0d", k));
    declare("ota1_tau_s");
    declare("ota1_slew_vps");
    declare("phase1_s");
    declare("phase2_s");
    declare("ota1_vos_v");
    declare("in_settle_err");
    declare("dac_settle_err");
    for (int k = 0; k <= 3; k++) declare($sformatf("samp_q%0d", k));
    declare("noise_v");
    declare("c21_f");
    declare("ci2_f");
    for (int k = 0; k <= 6; k++) declare($sformatf("cd2_%0d_f", k));
    declare("ota2_gain");
    declare("ota2_settle_err");
    declare("ota2_vos_v");
    for (int k = 0; k <= 6; k++) declare($sformatf("flash_th_%0d_v", k));

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tmadc_model: no +params=PATH");
    read_params(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 1;

    // phase1_s must be in the file but is not used, because the phi1
    // settling of the input and DAC paths arrives as fractions
    u_int1.vref      = param("vref_v") - param("vref_drop_v");
    u_int1.cin       = param("cin_f");
    u_int1.cu        = param("cu_f");
    u_int1.ci        = param("ci1_f");
    u_int1.cp        = param("cp1_f");
    for (int k = 0; k <= 8; k++)
      u_int1.gain[k] = param($sformatf("ota1_gain_%0d", k));
    u_int1.tau       = param("ota1_tau_s");
    u_int1.slew      = param("ota1_slew_vps");
    u_int1.phase2    = param("phase2_s");
    u_int1.vos       = param("ota1_vos_v");
    u_int1.in_err    = param("in_settle_err");
    u_int1.dac_err   = param("dac_settle_err");
    for (int k = 0; k <= 3; k++)
      u_int1.q[k]    = param($sformatf("samp_q%0d", k));
    u_int1.noise_rms = noise != 0 ? param("noise_v") : 0.0;
    u_int1.setup(seed);

    u_int2.vref      = param("vref_v") - param("vref_drop_v");
    u_int2.c21       = param("c21_f");
    u_int2.ci        = param("ci2_f");
    for (int k = 0; k <= 6; k++)
      u_int2.cd[k]   = param($sformatf("cd2_%0d_f", k));
    u_int2.gain      = param("ota2_gain");
    u_int2.settle    = param("ota2_settle_err");
    u_int2.vos       = param("ota2_vos_v");

    for (int k = 0; k <= 6; k++)
      u_flash.threshold[k] = param($sformatf("flash_th_%0d_v", k));
  end

endmodule
