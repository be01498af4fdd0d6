module zamtherm_control (
    input logic clk
);
  logic count
endmodule
