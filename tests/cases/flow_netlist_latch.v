module gotsag_ctrl (clk);
 input clk;

 sky130_fd_sc_hd__dfrtp_4 \event_state[0]$_DFFE_PN0P_  (.D(_01503_),
    .Q(\event_state[0] ),
    .RESET_B(net2),
    .CLK(event_clk));
 sky130_fd_sc_hd__dlclkp_1 \event_gate.gate  (.GATE(\event_gate.enable ),
    .GCLK(event_clk),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dlxtn_1 \gen_entry[1].entry_gate.enable_latched  (.D(_00012_),
    .Q(_00020_),
    .GATE_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__and2_1 _07001_ (.A(_00020_),
    .B(clknet_1_0__leaf_clk),
    .X(\gen_entry[1].entry_clk ));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(_00013_),
    .X(net3));
endmodule
