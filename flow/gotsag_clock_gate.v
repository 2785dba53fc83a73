// Stands in for rtl/gotsag_clock_gate.sv in synthesis, so each gate is the
// kit's integrated clock gate rather than a latch and an AND.
module gotsag_clock_gate (
  input  clk,
  input  enable,
  output gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

endmodule
