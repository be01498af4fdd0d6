// Conversion sequencer and packet counter of the zamtherm temperature sensor.
`timescale 1ns / 1ps

module zamtherm_control #(
    parameter int SETTLE = 256,
    parameter int CYCLES = 8192
) (
    input  logic        clk,
    input  logic        rst,        // asynchronous, active high
    input  logic        en,         // asynchronous to clk
    input  logic        bs,         // comparator decision, held for the whole period
    output logic        int_reset,
    output logic        valid,
    output logic [12:0] count
);

  localparam int TimerWidth = $clog2((SETTLE > CYCLES ? SETTLE : CYCLES) + 1);
  localparam logic [12:0] CountMax = 13'h1fff;

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    CLEAR,
    CONVERT
  } state_t;

  state_t                  state;
  logic   [           1:0] en_sync;
  logic   [TimerWidth-1:0] timer;
  logic   [          12:0] packets;

  // EN SYNCHRONISER
  always_ff @(posedge clk or posedge rst) begin
    if (rst) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};
  end

  // SEQUENCER
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state     <= IDLE;
      timer     <= '0;
      int_reset <= 1'b1;
      valid     <= 1'b0;
      count     <= '0;
    end else begin
      valid <= 1'b0;
      if (!en_sync[1]) begin
        state     <= IDLE;
        int_reset <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            state <= WAIT;
            timer <= '0;
          end
          WAIT: begin
            if (timer == TimerWidth'(SETTLE - 1)) state <= CLEAR;
            timer <= timer + 1'b1;
          end
          CLEAR: begin
            state     <= CONVERT;
            timer     <= '0;
            int_reset <= 1'b0;
          end
          CONVERT: begin
            timer <= timer + 1'b1;
            if (timer == TimerWidth'(CYCLES - 1)) begin
              state     <= CLEAR;
              int_reset <= 1'b1;
              count     <= packets;
              valid     <= 1'b1;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

  // PACKET COUNTER
  // bs is sampled mid-period, well after the comparator's latch has settled.
  always_ff @(negedge clk or posedge rst) begin
    if (rst) packets <= '0;
    else if (state == CLEAR) packets <= '0;
    else if (state == CONVERT && bs && packets != CountMax) packets <= packets + 1'b1;
  end

endmodule
