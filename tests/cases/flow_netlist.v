module gotsag_ctrl (clk);
 input clk;

 sky130_fd_sc_hd__dfrtp_4 \event_state[0]$_DFFE_PN0P_  (.D(_01503_),
    .Q(\event_state[0] ),
    .RESET_B(net2),
    .CLK(event_clk));
 sky130_fd_sc_hd__dlclkp_1 \event_gate.gate  (.GATE(\event_gate.enable ),
    .GCLK(event_clk),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dlclkp_2 \gen_entry[1].entry_gate.gate  (.GATE(_00012_),
    .GCLK(\gen_entry[1].entry_clk ),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(_00013_),
    .X(net3));
endmodule
