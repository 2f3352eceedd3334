// -------------------------------------------------------------------------
// adc_logic.sv  conversion sequencer and accumulators
// -------------------------------------------------------------------------
`timescale 1ns / 1ps

module adc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        fast,
  input  logic [6:0]  therm,
  output logic        pd,
  output logic        rst_int,
  output logic        selp,
  output logic        seln,
  output logic        s2,
  output logic        i2,
  output logic        cmp,
  output logic [6:0]  d2,
  output logic [13:0] code,
  output logic        valid,
  output logic        busy
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    WAKE    = 3'd1,
    RESET   = 3'd2,
    CONVERT = 3'd3,
    DONE    = 3'd4,
    HOLD    = 3'd5
  } state_t;

  localparam int WAKE_CYCLES  = 16;
  localparam int RESET_CYCLES = 8;
  localparam logic [2:0] FIRST_LEVEL = 3'd4;

  state_t      state;
  logic [4:0]  cycles;
  logic [5:0]  period;
  logic [2:0]  sub;
  logic        short_mode;
  logic [2:0]  level;
  logic [8:0]  acc1;
  logic [13:0] acc2;

  // quantizer decision
  // The flash reports x2 below each threshold, so the level counts the zeros.
  logic [2:0] decision;
  always_comb begin
    decision = 3'd7;
    for (int i = 0; i < 7; i++)
      decision = decision - {2'b00, therm[i]};
  end

  // DAC1 sign for one sub-period, majority sign first
  function automatic logic [1:0] injection(input logic [2:0] k, input logic [2:0] j);
    if (j == 3'd7)
      return 2'b00;
    if (k >= 3'd4)
      return (j < k) ? 2'b10 : 2'b01;
    return (j < 3'd7 - k) ? 2'b01 : 2'b10;
  endfunction

  function automatic logic [6:0] thermometer(input logic [2:0] k);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (i < k);
  endfunction

  // enables for the next sub-period
  task automatic present(input logic [2:0] k, input logic [2:0] j);
    {selp, seln} <= injection(k, j);
    s2  <= (j == 3'd0);
    i2  <= (j <= 3'd5);
    cmp <= (j == 3'd6);
    d2  <= thermometer(k);
  endtask

  task automatic quiet();
    selp <= 1'b0;
    seln <= 1'b0;
    s2   <= 1'b0;
    i2   <= 1'b0;
    cmp  <= 1'b0;
  endtask

  logic [8:0] acc1_next;
  assign acc1_next = acc1 + {6'd0, decision};

  logic last_period;
  assign last_period = short_mode ? (period == 6'd15) : (period == 6'd63);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      cycles     <= '0;
      period     <= '0;
      sub        <= '0;
      short_mode <= 1'b0;
      level      <= FIRST_LEVEL;
      acc1       <= '0;
      acc2       <= '0;
      pd         <= 1'b1;
      rst_int    <= 1'b1;
      selp       <= 1'b0;
      seln       <= 1'b0;
      s2         <= 1'b0;
      i2         <= 1'b0;
      cmp        <= 1'b0;
      d2         <= '0;
      code       <= '0;
      valid      <= 1'b0;
      busy       <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          pd      <= 1'b1;
          rst_int <= 1'b1;
          busy    <= 1'b0;
          quiet();
          if (req) begin
            state      <= WAKE;
            cycles     <= '0;
            short_mode <= fast;
            pd         <= 1'b0;
            busy       <= 1'b1;
          end
        end

        WAKE: begin
          cycles <= cycles + 5'd1;
          if (cycles == WAKE_CYCLES - 1) begin
            state  <= RESET;
            cycles <= '0;
          end
        end

        // the last reset edge presents sub-period 0 of period 0 at the forced level
        RESET: begin
          cycles <= cycles + 5'd1;
          if (cycles == RESET_CYCLES - 1) begin
            state   <= CONVERT;
            period  <= '0;
            sub     <= '0;
            level   <= FIRST_LEVEL;
            acc1    <= {6'd0, FIRST_LEVEL};
            acc2    <= {11'd0, FIRST_LEVEL};
            rst_int <= 1'b0;
            present(FIRST_LEVEL, 3'd0);
          end
        end

        // THERM is taken at the rising edge inside sub-period 7, 125 ns after the fire
        CONVERT: begin
          if (sub == 3'd7) begin
            acc1  <= acc1_next;
            acc2  <= acc2 + {5'd0, acc1_next};
            level <= decision;
            if (last_period) begin
              state   <= DONE;
              code    <= acc2 + {5'd0, acc1_next};
              valid   <= 1'b1;
              rst_int <= 1'b1;
              quiet();
            end else begin
              period <= period + 6'd1;
              sub    <= '0;
              present(decision, 3'd0);
            end
          end else begin
            sub <= sub + 3'd1;
            present(level, sub + 3'd1);
          end
        end

        // one more cycle, so that a controller that drops REQ on VALID ends the request
        DONE: state <= HOLD;

        HOLD: begin
          if (req) begin
            state      <= RESET;
            cycles     <= '0;
            short_mode <= fast;
          end else begin
            state <= IDLE;
            pd    <= 1'b1;
            busy  <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
