`timescale 1ns / 1ps

module zamtherm_control_case #(
    parameter int SETTLE = 256,
    parameter int CYCLES = 8192,
    parameter int SEED   = 1
);

  // Edges from the first one that samples en high to the one that raises valid, for the second
  // synchroniser flop, the idle edge, SETTLE wait edges, the clear edge and CYCLES conversion edges.
  localparam int Latency = SETTLE + CYCLES + 3;
  localparam int ResetRelease = 2;  // rising edges the reset synchroniser holds after rst falls
  localparam int States = 10;
  localparam logic [States-1:0] OddStates = 10'b1010101010;
  localparam int Period = 1000;  // ns
  localparam int CountMax = 8191;
  localparam int ReportedFailures = 10;

  logic        clk = 1'b0;
  logic        rst;
  logic        en;
  logic        bs = 1'b0;
  logic        int_reset;
  logic        valid;
  logic [12:0] count;
  logic [ 9:0] sel;
  logic        chop;

  int          failures = 0;
  int          checks = 0;
  int          conversions = 0;
  int          valid_pulses = 0;
  int          edge_index = 0;
  int          valid_mark = 0;
  int          first_valid_edge = -1;
  bit          done = 1'b0;

  zamtherm_control #(
      .SETTLE(SETTLE),
      .CYCLES(CYCLES)
  ) dut (
      .clk(clk),
      .rst(rst),
      .en(en),
      .bs(bs),
      .int_reset(int_reset),
      .valid(valid),
      .count(count),
      .sel(sel),
      .chop(chop)
  );

  always #(Period / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= ReportedFailures)
        $display("FAIL %m settle %0d cycles %0d: %s at edge %0d (%0t ps)", SETTLE, CYCLES, what,
                 edge_index, $time);
    end
  endtask

  // REFERENCE MODEL
  // The model counts by position in the conversion period, not by state. age is the number of
  // edges at which the sequencer has seen en high without a break. A window in which the pointer
  // was upset closes without valid, and count holds.
  int       model_release = ResetRelease;
  bit [1:0] model_sync;
  int       age;
  bit       counted;  // the period that just ended lies in a window
  bit       opening;  // the period that just began is a window's first
  bit       closing;  // the edge that just passed closes a window
  bit       spoiled;  // the window in progress met an upset
  int       window_sum;
  bit       model_int_reset = 1'b1;
  bit       model_valid = 1'b0;
  int       model_count = 0;

  task automatic model_reset();
    model_sync      = 2'b00;
    age             = 0;
    counted         = 1'b0;
    opening         = 1'b0;
    closing         = 1'b0;
    spoiled         = 1'b0;
    window_sum      = 0;
    model_int_reset = 1'b1;
    model_valid     = 1'b0;
    model_count     = 0;
  endtask

  task automatic model_edge();
    int phase;
    int position;
    if (counted && bs) window_sum++;
    model_valid = 1'b0;
    opening     = 1'b0;
    closing     = 1'b0;
    if (!model_sync[1]) begin
      age             = 0;
      counted         = 1'b0;
      model_int_reset = 1'b1;
    end else begin
      age++;
      phase = age - (SETTLE + 2);
      if (phase < 0) begin
        counted         = 1'b0;
        model_int_reset = 1'b1;
      end else begin
        position = phase % (CYCLES + 1);
        opening = position == 0;
        closing = position == CYCLES;
        if (opening) begin
          window_sum = 0;
          spoiled    = 1'b0;
        end
        counted         = position < CYCLES;
        model_int_reset = !counted;
        if (closing && !spoiled) begin
          model_valid = 1'b1;
          model_count = window_sum > CountMax ? CountMax : window_sum;
        end
      end
    end
    model_sync = {model_sync[0], en};
  endtask

  // ROTATION SHARES
  // Periods with each sel line high in the model's current window, as the DUT drives them.
  int shares[States];
  int previous_pointer;
  int order_faults;

  task automatic tally();
    int pointer = -1;
    if (opening) begin
      foreach (shares[k]) shares[k] = 0;
      previous_pointer = 0;
      order_faults     = 0;
    end
    for (int k = States - 1; k >= 0; k--) begin
      if (sel[k] === 1'b1) begin
        shares[k]++;
        pointer = k;
      end
    end
    if (opening ? pointer != 0 : pointer != previous_pointer && pointer != previous_pointer + 1)
      order_faults++;
    previous_pointer = pointer;
  endtask

  task automatic check_shares();
    for (int k = 0; k < States; k++)
      check(shares[k] == CYCLES / States || shares[k] == (CYCLES + States - 1) / States,
            $sformatf("share %0d of state %0d", shares[k], k));
    check(order_faults == 0, "states in order from 0 to 9");
  endtask

  task automatic compare();
    check(int_reset === model_int_reset, "int_reset against the model");
    check(valid === model_valid, "valid against the model");
    check(count === 13'(model_count), "count against the model");
    check(!$isunknown(sel) && $countones(sel) == 1, "exactly one sel line high");
    check(chop === |(sel & OddStates), "chop against the pointer's parity");
    check(counted || (sel === 10'b1 && chop === 1'b0), "pointer at 0 outside a conversion");
    if (counted) tally();
    if (model_valid) check_shares();
    if (valid === 1'b1) begin
      valid_pulses++;
      if (first_valid_edge < 0 && edge_index > valid_mark) first_valid_edge = edge_index;
    end
  endtask

  // A finished case stops comparing, so that its checks add up in the summary.
  always @(posedge clk) begin
    edge_index++;
    if (rst) begin
      model_release = ResetRelease;
      model_reset();
    end else if (model_release > 0) begin
      model_release--;
      model_reset();
    end else begin
      model_edge();
    end
    #1 if (!done) compare();
  end

  always @(posedge rst) begin
    model_release = ResetRelease;
    model_reset();
    #1 compare();
  end

  // BS STREAM
  // bs changes 10 ns after the rising edge and holds for the rest of the period.
  typedef enum {
    RANDOM,
    HIGH,
    LOW
  } pattern_t;

  pattern_t pattern = LOW;
  int       density = 500;  // per mille of periods with bs high
  int       seed = SEED;

  always @(posedge clk) begin
    #10;
    case (pattern)
      HIGH:    bs = 1'b1;
      LOW:     bs = 1'b0;
      default: bs = ($unsigned($random(seed)) % 1000) < density;
    endcase
  end

  // SEQUENCE
  // Every step ends 2 ns after a rising edge, once the model and the comparison have run.
  task automatic step(input int edges);
    repeat (edges) @(posedge clk);
    #2;
  endtask

  task automatic step_to(input int edge_number);
    step(edge_number - edge_index);
  endtask

  // Returns the first edge that samples the new level.
  task automatic set_en(input bit level, output int first);
    #298 en = level;
    first            = edge_index + 1;
    valid_mark       = edge_index;
    first_valid_edge = -1;
  endtask

  task automatic check_latency(input int first, input string what);
    step_to(first + Latency + 1);
    check(first_valid_edge == first + Latency, what);
  endtask

  // Ends on the edge that loads count, and checks the count there.
  task automatic end_conversion();
    int waited = 0;
    do begin
      step(1);
      waited++;
    end while (!model_valid && waited <= Latency + CYCLES);
    check(model_valid && valid === 1'b1 && count === 13'(model_count), "count at valid");
    conversions++;
  endtask

  task automatic random_conversion(input int per_mille);
    pattern = RANDOM;
    density = per_mille;
    end_conversion();
  endtask

  // POINTER UPSETS
  // The pattern is forced onto the pointer's register 300 ns into a period and released at once,
  // so the register keeps it until the control next assigns sel, as after an upset.
  int upsets = 0;
  int dropped = 0;
  logic [States-1:0] forced;  // a force cannot read the task's automatic argument

  task automatic upset(input logic [States-1:0] bad, input string state, input string where);
    check(dut.state.name() == state, {"upset lands in ", state, " ", where});
    forced = bad;
    #300 force dut.sel = forced;
    #1 release dut.sel;
    if (counted) spoiled = 1'b1;
    check(sel === bad, {"upset pattern held ", where});
    check(chop === |(bad & OddStates), {"chop follows the upset pattern ", where});
    upsets++;
    step(1);
    check(sel === 10'b1 && chop === 1'b0, {"pointer at 0 one edge after the upset ", where});
  endtask

  // Ends on the edge that closes a window with an upset, where valid must stay low.
  task automatic dropped_conversion(input logic [12:0] held);
    int waited = 0;
    while (!closing && waited <= CYCLES) begin
      step(1);
      waited++;
    end
    check(closing && valid === 1'b0 && count === held, "no valid and count held after an upset");
    dropped++;
  endtask

  initial begin : run
    int first;
    int pulses;
    logic [12:0] held;

    // RESET AND IDLE
    rst <= 1'b1;
    en  <= 1'b0;
    step(3);
    #248 rst = 1'b0;
    step(4);
    check(valid_pulses == 0, "no valid while en is low");

    // START
    set_en(1'b1, first);
    check_latency(first, "first valid after en rises");

    // RANDOM STREAMS
    end_conversion();
    random_conversion(500);
    random_conversion(130);
    random_conversion(910);
    random_conversion(3);
    random_conversion(700);

    // SATURATION
    pattern = HIGH;
    end_conversion();
    check(count === 13'(CYCLES > CountMax ? CountMax : CYCLES), "count with bs high throughout");
    step(3);
    pattern = LOW;
    step(2);
    pattern = HIGH;
    end_conversion();
    check(count === 13'(CYCLES - 2 > CountMax ? CountMax : CYCLES - 2), "count with two low periods");
    pattern = LOW;
    end_conversion();
    check(count === 13'd0, "count with bs low throughout");

    // EN LOW FOR TWO CONVERSION PERIODS
    pattern = RANDOM;
    density = 600;
    step(CYCLES / 2);
    held   = count;
    pulses = valid_pulses;
    set_en(1'b0, first);
    step(1);
    check(int_reset === 1'b0, "int_reset low on the edge that samples en low");
    step(1);
    check(int_reset === 1'b0, "int_reset low one edge later");
    step(1);
    check(int_reset === 1'b1, "int_reset high two edges later");
    check(sel === 10'b1 && chop === 1'b0, "pointer at 0 two edges after en falls");
    step(2 * (CYCLES + 1));
    check(valid_pulses == pulses, "no valid while en is low");
    check(count === held, "count held while en is low");
    set_en(1'b1, first);
    check_latency(first, "first valid after en returns");
    end_conversion();

    // RESET DURING A CONVERSION
    step(CYCLES / 3 + 1);
    #398 rst = 1'b1;
    #1 check(int_reset === 1'b1 && valid === 1'b0 && count === 13'd0, "outputs as rst rises");
    check(sel === 10'b1 && chop === 1'b0, "pointer at 0 as rst rises");
    step(3);
    #248 rst = 1'b0;
    first            = edge_index + 1 + ResetRelease;
    valid_mark       = edge_index;
    first_valid_edge = -1;
    check_latency(first, "first valid after rst falls");

    // EN LOW FOR ONE PERIOD DURING THE SETTLE WAIT
    set_en(1'b0, first);
    step(4);
    set_en(1'b1, first);
    step(SETTLE / 2 + 3);
    check(int_reset === 1'b1 && valid === 1'b0, "settling");
    set_en(1'b0, first);
    step(1);
    set_en(1'b1, first);
    check_latency(first, "first valid after a short en drop while settling");

    // POINTER UPSETS
    // One in the clear period before a whole conversion, three windows that must close without
    // valid, then one with en low and one in the settle wait before a whole conversion.
    pattern = RANDOM;
    density = 450;
    end_conversion();
    upset(10'b0, "CLEAR", "all low in the clear period");
    end_conversion();

    held = count;
    step(CYCLES / 3);
    upset(10'b0000100100, "CONVERT", "two high mid-conversion");
    step(CYCLES / 3);
    upset(10'b0, "CONVERT", "all low mid-conversion");
    dropped_conversion(held);
    step(1);
    upset(10'b1000000001, "CONVERT", "two high in the first period");
    dropped_conversion(held);
    step(CYCLES);
    upset('1, "CONVERT", "all high in the last period");
    dropped_conversion(held);
    end_conversion();

    set_en(1'b0, first);
    step(4);
    upset(10'b0000000011, "IDLE", "two high with en low");
    set_en(1'b1, first);
    step_to(first + 2 + SETTLE / 2);
    upset('1, "WAIT", "all high in the settle wait");
    check_latency(first, "first valid after upsets with en low and in the settle wait");
    end_conversion();

    // FINAL STREAMS
    random_conversion(250);
    random_conversion(800);

    $display({"%m settle %0d cycles %0d: failures %0d checks %0d conversions %0d valid pulses %0d",
              " upsets %0d dropped %0d"}, SETTLE, CYCLES, failures, checks, conversions,
             valid_pulses, upsets, dropped);
    done = 1'b1;
  end

endmodule

module zamtherm_control_tb #(
    parameter int MAX_CYCLES = 400000
);

  zamtherm_control_case #(
      .SETTLE(256),
      .CYCLES(8192),
      .SEED  (11)
  ) product ();

  zamtherm_control_case #(
      .SETTLE(4),
      .CYCLES(256),
      .SEED  (23)
  ) short_window ();

  zamtherm_control_case #(
      .SETTLE(3),
      .CYCLES(17),
      .SEED  (41)
  ) odd_window ();

  zamtherm_control_case #(
      .SETTLE(2),
      .CYCLES(10),
      .SEED  (37)
  ) shortest ();

  initial begin
    wait (product.done && short_window.done && odd_window.done && shortest.done);
    $display("failures %0d checks %0d",
             product.failures + short_window.failures + odd_window.failures + shortest.failures,
             product.checks + short_window.checks + odd_window.checks + shortest.checks);
    $finish;
  end

  // The summary is never printed after this, so the bench reads the run as stopped early.
  initial begin
    #(1000.0 * MAX_CYCLES);
    $display("stopped after %0d cycles before every case was done", MAX_CYCLES);
    $finish;
  end

endmodule
