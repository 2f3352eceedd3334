// -------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of adc_logic around reset
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        req = 1'bx;
  logic        fast = 1'bx;
  logic [6:0]  therm = 7'bx;
  logic        pd, rst_int, selp, seln, s2, i2, cmp, valid, busy;
  logic [6:0]  d2;
  logic [13:0] code;

  adc_logic dut (.*);

  bit running = 1'b0;
  always #62.5 if (running) clk = ~clk;

  // ---------------------------------------------------------------------
  // unknown bits
  // ---------------------------------------------------------------------
  localparam int WIDTH = 30;

  wire [WIDTH-1:0] outputs = {pd, rst_int, selp, seln, s2, i2, cmp, d2, code, valid, busy};

  int unknowns = 0;
  int samples  = 0;
  int reports  = 0;

  task automatic sample(input string phase);
    int found = 0;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        found++;
    unknowns += found;
    samples++;
    if (found > 0 && reports < 10) begin
      reports++;
      $display("UNKNOWN %0d bits %s at %0t: pd %b rst_int %b selp %b seln %b s2 %b i2 %b cmp %b d2 %b code %b valid %b busy %b",
               found, phase, $time, pd, rst_int, selp, seln, s2, i2, cmp, d2, code, valid, busy);
    end
  endtask

  // both edges, 1 ns after each
  task automatic sample_cycles(input int cycles, input string phase);
    repeat (cycles) begin
      @(posedge clk) #1 sample(phase);
      @(negedge clk) #1 sample(phase);
    end
  endtask

  // ---------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------
  // Reset is asserted with the clock unknown and stopped, so a register
  // that waits for a clock edge to reset stays unknown at the first sample.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #20 rst_n = 1'b0;
    #1  sample("after reset assertion, clock stopped");

    #40 clk = 1'b0;
    running = 1'b1;
    sample_cycles(8, "in reset with unknown inputs");

    @(posedge clk) #5;
    req   = 1'b0;
    fast  = 1'b0;
    therm = 7'b0000000;
    sample_cycles(8, "in reset with defined inputs");

    @(negedge clk) #20 rst_n = 1'b1;
    sample_cycles(40, "after release, idle");

    // one 16-period conversion at a mid-scale level, then asleep again
    @(posedge clk) #5;
    req   = 1'b1;
    fast  = 1'b1;
    therm = 7'b1110000;
    fork
      sample_cycles(24 + 16 * 8 + 4, "after release, converting");
      begin
        @(posedge valid);
        @(posedge clk) #5 req = 1'b0;
      end
    join
    sample_cycles(20, "after release, asleep again");

    $display("%0d samples of %0d output bits", samples, WIDTH);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL time-out");
    $finish;
  end

endmodule
