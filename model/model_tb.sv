// -------------------------------------------------------------------------
// model_tb.sv  back-to-back conversions of the model from a stimulus file
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;
  import model_text::*;

  localparam real HALF_CYCLE_NS = 62.5;
  localparam real PI            = 3.141592653589793;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        req   = 1'b0;
  logic        fast  = 1'b0;
  real         vin   = 0.0;
  logic [13:0] code;
  logic        valid, busy;

  tmadc_model dut (.*);

  always #(HALF_CYCLE_NS) clk = ~clk;

  // =======================================================================
  // stimulus file
  // =======================================================================
  bit    is_sine;
  real   levels[$];
  real   amplitude, frequency, offset;
  int    conversions;

  // Every non-blank line holds one or two fields. The first line names the
  // kind, a dc file then lists one level a line, and a sine file gives
  // amplitude, frequency, offset and conversions as name and value.
  task automatic read_stimulus(input string path);
    int    file, count, line_number, found;
    string line, first, second;
    real   value;
    bit    kind_read = 1'b0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open stimulus %s", path);
    found = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      first  = field(line, 0);
      second = field(line, 1);
      count  = first == "" ? 0 : second == "" ? 1 : field(line, 2) == "" ? 2 : 3;
      if (count == 0)
        continue;
      if (!kind_read) begin
        if (count != 1 || (first != "dc" && first != "sine"))
          $fatal(1, "model_tb: %s line %0d is not dc or sine: %s", path, line_number, line);
        is_sine = first == "sine";
        kind_read = 1'b1;
      end else if (!is_sine) begin
        if (count != 1 || !is_number(first))
          $fatal(1, "model_tb: %s line %0d unreadable: %s", path, line_number, line);
        void'($sscanf(first, "%g", value));
        levels.push_back(value);
      end else begin
        if (count != 2 || !is_number(second))
          $fatal(1, "model_tb: %s line %0d unreadable: %s", path, line_number, line);
        void'($sscanf(second, "%g", value));
        case (first)
          "amplitude":   begin amplitude = value; found |= 1; end
          "frequency":   begin frequency = value; found |= 2; end
          "offset":      begin offset    = value; found |= 4; end
          "conversions": begin
            if (!is_integer(second) || value < 1)
              $fatal(1, "model_tb: %s line %0d conversions must be a positive integer", path, line_number);
            conversions = int'(value);
            found |= 8;
          end
          default: $fatal(1, "model_tb: %s line %0d unknown field %s", path, line_number, first);
        endcase
      end
    end
    $fclose(file);

    if (!kind_read)
      $fatal(1, "model_tb: %s is empty", path);
    if (is_sine && found != 15)
      $fatal(1, "model_tb: %s lacks a sine field", path);
    if (!is_sine) begin
      if (levels.size() == 0)
        $fatal(1, "model_tb: %s holds no level", path);
      conversions = levels.size();
    end
  endtask

  function automatic bit is_integer(input string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  // =======================================================================
  // run
  // =======================================================================
  string stim_path, codes_path;
  int    codes_file;
  int    written = 0;
  int    mode;
  real   last_valid = -1.0;
  real   period_ns = 0.0;
  real   timeout_ns;

  initial begin
    if (!$value$plusargs("stim=%s", stim_path))
      $fatal(1, "model_tb: no +stim=PATH");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_tb: no +codes=PATH");
    if (!$value$plusargs("fast=%d", mode) || (mode != 0 && mode != 1))
      $fatal(1, "model_tb: +fast=0 or +fast=1 is required");
    read_stimulus(stim_path);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "model_tb: cannot write %s", codes_path);

    fast = mode[0];
    timeout_ns = 4.0 * HALF_CYCLE_NS * (mode != 0 ? 16 * 8 + 40 : 64 * 8 + 40);
    #(4 * HALF_CYCLE_NS) rst_n = 1'b1;
    @(posedge clk) req = 1'b1;
  end

  // The input is set at the falling edge to its value at the end of the
  // phi1 that follows, where int1 takes it.
  always @(negedge clk) begin
    if (valid) begin
      if (last_valid >= 0.0) begin
        if (period_ns == 0.0)
          period_ns = $realtime - last_valid;
        else if ($realtime - last_valid != period_ns)
          $fatal(1, "model_tb: conversion period moved from %0.1f ns to %0.1f ns", period_ns, $realtime - last_valid);
      end
      last_valid = $realtime;
      $fdisplay(codes_file, "%0d", code);
      written++;
      if (written == conversions) begin
        $fclose(codes_file);
        $display("model_tb: %0d conversions, period %0.1f ns", written, period_ns);
        $finish;
      end
    end

    if (is_sine)
      vin = offset + amplitude * $sin(2.0 * PI * frequency * ($realtime + HALF_CYCLE_NS) * 1e-9);
    else
      vin = levels[written];
  end

  // watchdog
  always @(posedge clk)
    if ($realtime - (last_valid < 0.0 ? 0.0 : last_valid) > timeout_ns)
      $fatal(1, "model_tb: no conversion within %0.0f ns", timeout_ns);

endmodule
