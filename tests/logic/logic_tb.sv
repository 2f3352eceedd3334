// -------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of adc_logic around the model
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        fast = 1'b0;
  real         vin = 0.0;
  logic [13:0] code;
  logic        valid;
  logic        busy;

  tmadc_model dut (.*);

  always #62.5 clk = ~clk;

  // controller outputs inside the model
  wire       pd      = dut.u_logic.pd;
  wire       rst_int = dut.u_logic.rst_int;
  wire       selp    = dut.u_logic.selp;
  wire       seln    = dut.u_logic.seln;
  wire       s2      = dut.u_logic.s2;
  wire       i2      = dut.u_logic.i2;
  wire       cmp     = dut.u_logic.cmp;
  wire [6:0] d2      = dut.u_logic.d2;
  wire [6:0] therm   = dut.u_logic.therm;

  // x1 of one v-unit with the ideal parameters (Cu*Vref/CI1), and its bound within a period
  localparam real X1_UNIT  = 0.8e-12 * 0.5 / 15e-12;
  localparam real X1_BOUND = 12.1 * X1_UNIT;

  // ---------------------------------------------------------------------
  // failure book
  // ---------------------------------------------------------------------
  // Each check counts at most once a conversion, to keep a slip that
  // repeats every cycle from counting thousands of times.
  typedef enum int {
    IDLE_OUTPUTS, WAKE_OUTPUTS, RESET_OUTPUTS, PERIOD_ENABLES, DAC2_LEVEL,
    DAC1_INJECTIONS, X1_RANGE, VALID_PULSE, CODE_HELD, CODE_LOOP, CODE_IDEAL,
    STIMULUS, CHECKS
  } check_t;

  string check_name [CHECKS] = '{
    "idle outputs", "wake outputs", "reset outputs", "period enables", "DAC2 level",
    "DAC1 injections", "x1 range", "VALID pulse", "code held", "code from levels",
    "code against ideal transfer", "stimulus"
  };

  bit flagged [CHECKS];
  int failures = 0;
  int conversion = 0;

  function automatic void fail(input check_t check, input string detail);
    if (!flagged[check]) begin
      flagged[check] = 1'b1;
      failures++;
      $display("FAIL %s, conversion %0d: %s", check_name[check], conversion, detail);
    end
  endfunction

  // ---------------------------------------------------------------------
  // expected sequence
  // ---------------------------------------------------------------------
  // The expected state is advanced on the rising edge from REQ, FAST and
  // THERM alone, as the sequence is specified (WAKE 16 CLK, RESET 8 CLK,
  // N periods of eight sub-periods, VALID, HOLD, then IDLE, or RESET while
  // REQ stays high). FAST counts only where a conversion starts.
  typedef enum int {S_IDLE, S_WAKE, S_RESET, S_CONVERT, S_DONE, S_HOLD} step_t;

  step_t step = S_IDLE;
  int    count;
  int    period;
  int    sub;
  int    periods;
  int    level [65];
  real   conversion_vin;
  int    completed = 0;
  int    periods_checked = 0;
  event  converted;

  task automatic begin_conversion(input step_t first);
    step           = first;
    count          = 0;
    periods        = fast ? 16 : 64;
    conversion_vin = vin;
    conversion++;
    flagged        = '{default: 1'b0};
  endtask

  always @(posedge clk) begin
    if (rst_n) begin
      case (step)
        S_IDLE:
          if (req) begin_conversion(S_WAKE);

        S_WAKE: begin
          count++;
          if (count == 16) begin
            step  = S_RESET;
            count = 0;
          end
        end

        S_RESET: begin
          count++;
          if (count == 8) begin
            step     = S_CONVERT;
            period   = 0;
            sub      = 0;
            level[0] = 4;
          end
        end

        // THERM is read where the logic registers it, in sub-period 7
        S_CONVERT:
          if (sub == 7) begin
            level[period + 1] = 7 - $countones(therm);
            if (period == periods - 1) begin
              step = S_DONE;
              completed++;
              -> converted;
            end else begin
              period++;
              sub = 0;
            end
          end else begin
            sub++;
          end

        S_DONE:
          step = S_HOLD;

        S_HOLD:
          if (req) begin_conversion(S_RESET);
          else     step = S_IDLE;

        default:
          step = S_IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------------
  // checks on the falling edge, where each sub-period starts
  // ---------------------------------------------------------------------
  int          sign [8];
  logic [13:0] held_code;
  bit          code_seen = 1'b0;
  real         x1_size;
  real         x1_peak = 0.0;

  function automatic logic [6:0] thermometer(input int k);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (i < k);
  endfunction

  function automatic string outputs_text();
    return $sformatf("pd %b rst_int %b busy %b valid %b selp %b seln %b s2 %b i2 %b cmp %b",
                     pd, rst_int, busy, valid, selp, seln, s2, i2, cmp);
  endfunction

  // the asleep and reset states keep every sampling and transfer enable low
  function automatic bit outputs_are(input logic want_pd, input logic want_rst_int,
                                     input logic want_busy, input logic want_valid);
    return pd === want_pd && rst_int === want_rst_int && busy === want_busy &&
           valid === want_valid && {selp, seln, s2, i2, cmp} === 5'b00000;
  endfunction

  function automatic void check_period();
    int k = level[period];
    int positive = 0;
    int negative = 0;
    int changes  = 0;
    string order = "";

    for (int j = 0; j < 8; j++)
      order = {order, sign[j] == 2 ? "x" : sign[j] == 1 ? "+" : sign[j] == -1 ? "-" : "."};
    for (int j = 0; j < 7; j++) begin
      if (sign[j] == 1)  positive++;
      if (sign[j] == -1) negative++;
      if (j > 0 && sign[j] != sign[j - 1]) changes++;
    end

    periods_checked++;
    if (sign[7] != 0 || positive != k || negative != 7 - k || changes > 1 ||
        sign[0] != (k >= 4 ? 1 : -1))
      fail(DAC1_INJECTIONS, $sformatf("period %0d at level %0d injects %s", period, k, order));
  endfunction

  always @(negedge clk) begin
    case (step)
      S_IDLE:
        if (!outputs_are(1'b1, 1'b1, 1'b0, 1'b0))
          fail(IDLE_OUTPUTS, outputs_text());

      S_WAKE:
        if (!outputs_are(1'b0, 1'b1, 1'b1, 1'b0))
          fail(WAKE_OUTPUTS, $sformatf("cycle %0d of WAKE, %s", count, outputs_text()));

      S_RESET:
        if (!outputs_are(1'b0, 1'b1, 1'b1, 1'b0))
          fail(RESET_OUTPUTS, $sformatf("cycle %0d of RESET, %s", count, outputs_text()));

      S_CONVERT: begin
        if (pd !== 1'b0 || rst_int !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
            s2 !== (sub == 0) || i2 !== (sub <= 5) || cmp !== (sub == 6))
          fail(PERIOD_ENABLES, $sformatf("period %0d sub-period %0d, %s", period, sub, outputs_text()));

        if (d2 !== thermometer(level[period]))
          fail(DAC2_LEVEL, $sformatf("period %0d at level %0d drives d2 %b", period, level[period], d2));

        sign[sub] = (selp === 1'b1 && seln === 1'b1) ? 2 :
                    (selp === 1'b1) ? 1 : (seln === 1'b1) ? -1 : 0;
        if (sub == 7)
          check_period();
      end

      S_DONE:
        if (!outputs_are(1'b0, 1'b1, 1'b1, 1'b1))
          fail(VALID_PULSE, $sformatf("cycle of VALID, %s", outputs_text()));

      S_HOLD:
        if (!outputs_are(1'b0, 1'b1, 1'b1, 1'b0))
          fail(VALID_PULSE, $sformatf("cycle after VALID, %s", outputs_text()));

      default: ;
    endcase

    if (step == S_CONVERT || step == S_DONE) begin
      x1_size = (dut.u_int1.x1 < 0.0) ? -dut.u_int1.x1 : dut.u_int1.x1;
      if (x1_size > x1_peak)
        x1_peak = x1_size;
      if (x1_size > X1_BOUND)
        fail(X1_RANGE, $sformatf("x1 %.4f V in period %0d", dut.u_int1.x1, period));
    end

    if (step == S_DONE) begin
      check_code();
      held_code = code;
      code_seen = 1'b1;
    end else if (code_seen && code !== held_code) begin
      fail(CODE_HELD, $sformatf("code moved from %0d to %0d without VALID", held_code, code));
      held_code = code;
    end else if (!code_seen && rst_n) begin
      held_code = code;
      code_seen = 1'b1;
    end
  end

  // ---------------------------------------------------------------------
  // code checks
  // ---------------------------------------------------------------------
  // The code is the second of two cascaded accumulators over k[0] .. k[N].
  function automatic void check_code();
    int  first  = 0;
    int  second = 0;
    real ideal;
    string levels = "";

    for (int m = 0; m <= periods; m++) begin
      first  += level[m];
      second += first;
      levels = {levels, $sformatf("%0d", level[m])};
    end
    if (code !== 14'(second))
      fail(CODE_LOOP, $sformatf("code %0d, accumulators give %0d from levels %s", code, second, levels));

    ideal = (periods == 16) ? 600.0 * conversion_vin + 535.5 : 10080.0 * conversion_vin + 7507.5;
    if (real'(code) - ideal > 1.0 || ideal - real'(code) > 1.0)
      fail(CODE_IDEAL, $sformatf("vin %.4f V over %0d periods gives code %0d, ideal %.1f",
                                 conversion_vin, periods, code, ideal));
  endfunction

  // ---------------------------------------------------------------------
  // stimulus
  // ---------------------------------------------------------------------
  // ten 16-period and seven 64-period conversions
  localparam int CONVERSIONS = 17;
  localparam int PERIODS     = 10 * 16 + 7 * 64;

  // Inputs change 5 ns after a rising edge, so the logic and the expected
  // sequence take them at the same edge.
  task automatic request(input real value, input logic mode);
    @(posedge clk) #5;
    vin  = value;
    fast = mode;
    req  = 1'b1;
  endtask

  // waits for VALID, then takes the cycle in which a controller answers it
  task automatic answer_valid();
    @(converted);
    @(posedge clk) #5;
  endtask

  task automatic convert(input real value, input logic mode);
    request(value, mode);
    answer_valid();
    req = 1'b0;
    repeat (6) @(posedge clk);
  endtask

  task automatic toggle_fast_after(input int cycles);
    repeat (cycles) @(posedge clk);
    #5 fast = !fast;
  endtask

  initial begin
    #300 rst_n = 1'b1;

    // DC inputs, REQ dropped on VALID
    convert( 0.0,    1'b1);
    convert( 0.45,   1'b1);
    convert(-0.45,   1'b1);
    convert( 0.4965, 1'b1);
    convert(-0.4965, 1'b1);
    convert( 0.1234, 1'b1);
    convert( 0.0,    1'b0);
    convert( 0.45,   1'b0);
    convert(-0.45,   1'b0);
    convert(-0.2718, 1'b0);

    // back to back with REQ held, FAST changed between conversions
    request(0.3, 1'b1);
    answer_valid();
    vin = -0.1;
    answer_valid();
    vin  = 0.2;
    fast = 1'b0;
    answer_valid();
    vin  = -0.35;
    fast = 1'b1;
    answer_valid();
    req = 1'b0;
    repeat (20) @(posedge clk);

    // FAST changed in WAKE, in RESET and in the middle of a 64-period conversion
    request(0.25, 1'b0);
    toggle_fast_after(3);
    toggle_fast_after(17);
    toggle_fast_after(10);
    toggle_fast_after(170);
    toggle_fast_after(100);
    answer_valid();
    req = 1'b0;
    repeat (6) @(posedge clk);

    // and of a 16-period one, whose new value the next conversion takes
    request(-0.15, 1'b1);
    toggle_fast_after(60);
    answer_valid();
    vin = 0.05;
    answer_valid();
    req  = 1'b0;
    fast = 1'b1;
    repeat (40) @(posedge clk);

    if (completed != CONVERSIONS || periods_checked != PERIODS)
      fail(STIMULUS, $sformatf("%0d conversions and %0d periods checked, %0d and %0d expected",
                               completed, periods_checked, CONVERSIONS, PERIODS));

    $display("%0d conversions, %0d periods checked, x1 peak %.2f v-units against %.1f",
             completed, periods_checked, x1_peak / X1_UNIT, X1_BOUND / X1_UNIT);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    fail(STIMULUS, "time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
