// Conversion sequencer, packet counter and element rotation of the zamtherm temperature sensor.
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
    output logic [12:0] count,
    output logic [ 9:0] sel,        // one-hot rotation state of the npn groups
    output logic        chop        // high in the odd rotation states, decoded from sel
);

  localparam int TimerWidth = $clog2((SETTLE > CYCLES ? SETTLE : CYCLES) + 1);
  localparam logic [12:0] CountMax = 13'h1fff;
  localparam int States = 10;
  localparam logic [States-1:0] OddStates = 10'b1010101010;
  localparam int DwellWidth = $clog2(CYCLES + States);

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    CLEAR,
    CONVERT
  } state_t;

  state_t                  state;
  logic   [           1:0] reset_sync;
  logic                    reset;
  logic   [           1:0] en_sync;
  logic   [TimerWidth-1:0] timer;
  logic   [          12:0] packets;
  logic   [DwellWidth-1:0] dwell;
  logic   [DwellWidth-1:0] dwell_next;
  logic                    rotating;
  logic                    one_hot;
  logic                    upset;     // this conversion met a pattern that was not one-hot

  // RESET SYNCHRONISER
  // rst clears everything at once; its release waits for two rising edges.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};
  end

  assign reset = reset_sync[1];

  // EN SYNCHRONISER
  always_ff @(posedge clk or posedge reset) begin
    if (reset) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};
  end

  // SEQUENCER
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state     <= IDLE;
      timer     <= '0;
      int_reset <= 1'b1;
      valid     <= 1'b0;
      count     <= '0;
      upset     <= 1'b0;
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
            upset     <= 1'b0;
          end
          CONVERT: begin
            timer <= timer + 1'b1;
            if (!one_hot) upset <= 1'b1;
            if (timer == TimerWidth'(CYCLES - 1)) begin
              state     <= CLEAR;
              int_reset <= 1'b1;
              if (one_hot && !upset) begin
                count <= packets;
                valid <= 1'b1;
              end
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

  // PACKET COUNTER
  // bs is sampled mid-period, well after the comparator's latch has settled.
  always_ff @(negedge clk or posedge reset) begin
    if (reset) packets <= '0;
    else if (state == CLEAR) packets <= '0;
    else if (state == CONVERT && bs && packets != CountMax) packets <= packets + 1'b1;
  end

  // ROTATION POINTER
  // dwell holds States times the conversion period's index modulo CYCLES, so the pointer steps
  // nine times a conversion and gives each state CYCLES / States periods, rounded either way.
  assign rotating   = en_sync[1] && state == CONVERT && timer != TimerWidth'(CYCLES - 1);
  assign dwell_next = dwell + DwellWidth'(States);
  assign one_hot    = sel != '0 && (sel & (sel - 10'd1)) == '0;

  // A pattern that is not one-hot (an upset, or power-up without rst) is replaced by state 0 at
  // the next edge in every state. A conversion that met one no longer gives the ten states equal
  // shares, and no port can mark it, so it ends without valid and count keeps the last result.
  // Outside CONVERT the integrator is held in reset, so a pattern met there costs no conversion.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      sel   <= 10'b1;
      dwell <= '0;
    end else if (!rotating || !one_hot) begin
      sel   <= 10'b1;
      dwell <= '0;
    end else if (dwell_next >= DwellWidth'(CYCLES)) begin
      sel   <= {sel[8:0], sel[9]};
      dwell <= dwell_next - DwellWidth'(CYCLES);
    end else begin
      dwell <= dwell_next;
    end
  end

  // chop is decoded so that it cannot disagree with sel. Each step moves exactly one odd line,
  // so the decode does not glitch in rotation.
  assign chop = |(sel & OddStates);

endmodule
