// -------------------------------------------------------------------------
// adc_logic_tb.sv  logic against an ideal loop, with handshakes
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module adc_logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        fast = 1'b1;
  logic [6:0]  therm;
  logic        pd, rst_int, selp, seln, s2, i2, cmp, valid, busy;
  logic [6:0]  d2;
  logic [13:0] code;

  adc_logic dut (.*);

  always #62.5 clk = ~clk;

  // ideal loop
  // Sub-periods start on the falling edge and use the enables the logic set half a cycle earlier.
  real vin = 0.0;
  real x1, x2;
  int  failures = 0;
  int  conversions = 0;
  int  selp_count, seln_count;
  int  level;
  bit  started = 1'b0;

  always @(negedge clk) begin
    if (rst_int) begin
      x1 = 0.0;
      x2 = 0.0;
      started = 1'b0;
    end else begin
      if (s2) begin
        if (started && (selp_count != level || seln_count != 7 - level)) begin
          $display("FAIL period with %0d positive and %0d negative injections at level %0d", selp_count, seln_count, level);
          failures++;
        end
        level = $countones(d2);
        started = 1'b1;
        x2 = x2 + x1 - 2.0 * (2 * level - 7);
        selp_count = 0;
        seln_count = 0;
      end
      x1 = x1 + 10.0 * vin / 8.0;
      if (selp) begin x1 = x1 - 1.0; selp_count++; end
      if (seln) begin x1 = x1 + 1.0; seln_count++; end
      if (x1 > 12.1 || x1 < -12.1) begin
        $display("FAIL x1 at %f units", x1);
        failures++;
      end
      if (selp && seln) begin
        $display("FAIL both DAC1 signs at once");
        failures++;
      end
    end
  end

  // flash fires in sub-period 6 and is read 125 ns later
  always @(negedge clk) begin
    if (cmp)
      for (int i = 0; i < 7; i++)
        therm[i] <= (x2 < 2.0 * (i - 3));
  end

  task automatic convert(input real value, input logic mode, input logic drop_on_valid);
    real    ideal;
    int     periods;
    vin  = value;
    fast = mode;
    periods = mode ? 16 : 64;
    @(posedge clk) #5 req = 1'b1;
    @(posedge valid);
    @(posedge clk) #5;
    if (drop_on_valid) req = 1'b0;
    ideal = (periods == 16) ? 600.0 * value + 535.5 : 10080.0 * value + 7507.5;
    conversions++;
    if ((code - ideal) > 1.0 || (ideal - code) > 1.0) begin
      $display("FAIL vin=%f N=%0d code=%0d ideal=%f", value, periods, code, ideal);
      failures++;
    end
  endtask

  initial begin
    therm = 7'b0000000;
    #300 rst_n = 1'b1;

    convert(0.0, 1'b1, 1'b1);
    convert(0.45, 1'b1, 1'b1);
    convert(-0.45, 1'b1, 1'b1);
    convert(0.2, 1'b0, 1'b1);
    convert(-0.4965, 1'b1, 1'b1);

    // back to back while REQ stays high
    convert(0.3, 1'b1, 1'b0);
    convert(-0.1, 1'b1, 1'b1);

    // dropped REQ on VALID: the macro must sleep again, not start another conversion
    repeat (40) @(posedge clk);
    if (!pd || busy) begin
      $display("FAIL not asleep after REQ dropped on VALID");
      failures++;
    end

    $display("%0d conversions, %0d failures", conversions, failures);
    $display("RESULT failures = %0d", failures);
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL time-out");
    $display("RESULT failures = 1");
    $finish;
  end

endmodule
