`timescale 1ns / 1ps

module zamtherm_control_reset_tb;

  localparam int Settle = 256;
  localparam int Cycles = 8192;
  localparam int Period = 1000;  // ns
  localparam int Step = 50;  // ns between samples, so every clock edge is sampled too
  localparam int ResetEdges = 4;
  localparam int ResetRelease = 2;  // rising edges the reset synchroniser holds after rst falls

  // Reset and its release, the settle and a whole conversion up to valid, then 16 spare edges.
  localparam int RunEdges = ResetEdges + ResetRelease + 1 + Settle + Cycles + 3 + 16;

  logic        clk;
  logic        rst;
  logic        en;
  logic        bs;
  logic        int_reset;
  logic        valid;
  logic [12:0] count;
  logic [ 9:0] sel;
  logic        chop;

  int          unknown_outputs = 0;
  int          samples = 0;
  int          valid_pulses = 0;
  int          seed = 5;
  bit          watching = 1'b0;

  zamtherm_control #(
      .SETTLE(Settle),
      .CYCLES(Cycles)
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

  // INPUTS
  // Nonblocking at time zero, so that the x-to-1 step of rst reaches processes that are already
  // waiting on it instead of racing them.
  initial begin
    rst <= 1'b1;
    clk <= 1'b0;
    en  <= 1'b1;
    bs  <= 1'b0;
    #(ResetEdges * Period - Period / 4) rst = 1'b0;
  end

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) begin
    #10 bs = ($unsigned($random(seed)) % 1000) < 400;
  end

  // Icarus 13 keeps the first result of $isunknown on a concatenation, so each output is
  // tested on its own.
  function automatic bit unknown();
    return $isunknown(int_reset) || $isunknown(valid) || $isunknown(count) || $isunknown(sel) ||
        $isunknown(chop);
  endfunction

  function automatic string outputs();
    return $sformatf("int_reset %b valid %b count %b sel %b chop %b", int_reset, valid, count, sel,
                     chop);
  endfunction

  // ANY CHANGE TO AN UNKNOWN
  // Each change is checked 1 ps later, once the time step has settled, because a process woken by
  // one output can still read another that the same edge is about to update. A shorter delay
  // rounds to zero at this module's 1 ps precision.
  task automatic check_change();
    #0.001;
    if (unknown()) begin
      unknown_outputs++;
      $display("unknown output after a change at %0.4f ns: %s", $realtime, outputs());
    end
  endtask

  always @(int_reset, valid, count, sel, chop) begin
    if (watching)
      fork
        check_change();
      join_none
  end

  always @(posedge valid) valid_pulses++;

  // SAMPLES
  // The first sample is 1 ps after time zero, and every later one 1 ps after a multiple of Step.
  initial begin
    #0.001;
    watching = 1'b1;
    repeat (RunEdges * Period / Step) begin
      samples++;
      if (unknown()) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output sampled at %0.3f ns: %s", $realtime, outputs());
      end
      #(Step);
    end
    $display("valid pulses %0d, last count %0d", valid_pulses, count);
    $display("unknown_outputs %0d samples %0d", unknown_outputs, samples);
    $finish;
  end

endmodule
