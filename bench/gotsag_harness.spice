.include ../spice/gotsag_core.spice

.subckt gotsag_harness vin vss vout vref clkin rstin written
xcore vin vss vout vref clk uds ovs q0 q1 q2 q3 q4 q5 q6 ready err qclr d0 d1 d2 d3 d4 d5 d6
+ d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22
+ c23 f0 f1 f2 f3 f4 f5 f6 f7 gotsag_core

* clock and reset
xbclk clkin vss vss vin vin clk sky130_fd_sc_hd__clkbuf_4
xbrst rstin vss vss vin vin rst sky130_fd_sc_hd__buf_1

* decisions into the controller
xbuds uds vss vss vin vin uds_in sky130_fd_sc_hd__buf_1
xbovs ovs vss vss vin vin ovs_in sky130_fd_sc_hd__buf_1
xbready ready vss vss vin vin ready_in sky130_fd_sc_hd__buf_1
xberr err vss vss vin vin err_in sky130_fd_sc_hd__buf_1
xbq0 q0 vss vss vin vin q0_in sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vin vin q1_in sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vin vin q2_in sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vin vin q3_in sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vin vin q4_in sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vin vin q5_in sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vin vin q6_in sky130_fd_sc_hd__buf_1

* controller
aadc [ clk rst uds_in ovs_in ready_in err_in q6_in q5_in q4_in q3_in q2_in q1_in q0_in ]
+ [ clk_l rst_l uds_l ovs_l ready_l err_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l ] gotsag_adc
actrl [ clk_l rst_l uds_l ovs_l ready_l err_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l ]
+ [ d31_l d30_l d29_l d28_l d27_l d26_l d25_l d24_l d23_l d22_l d21_l d20_l d19_l d18_l
+ d17_l d16_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l
+ d1_l d0_l c23_l c22_l c21_l c20_l c19_l c18_l c17_l c16_l c15_l c14_l c13_l c12_l c11_l
+ c10_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l f7_l f6_l f5_l f4_l f3_l f2_l f1_l
+ f0_l qclr_l written_l ] gotsag_ctrl
adac [ d31_l d30_l d29_l d28_l d27_l d26_l d25_l d24_l d23_l d22_l d21_l d20_l d19_l d18_l
+ d17_l d16_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l
+ d1_l d0_l c23_l c22_l c21_l c20_l c19_l c18_l c17_l c16_l c15_l c14_l c13_l c12_l c11_l
+ c10_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l f7_l f6_l f5_l f4_l f3_l f2_l f1_l
+ f0_l qclr_l written_l ]
+ [ d31_a d30_a d29_a d28_a d27_a d26_a d25_a d24_a d23_a d22_a d21_a d20_a d19_a d18_a
+ d17_a d16_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a
+ d1_a d0_a c23_a c22_a c21_a c20_a c19_a c18_a c17_a c16_a c15_a c14_a c13_a c12_a c11_a
+ c10_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a f7_a f6_a f5_a f4_a f3_a f2_a f1_a
+ f0_a qclr_a written_a ] gotsag_dac

* controller output cells: clkbuf_2, whose rising and falling edges cross half the supply within 10 ps
* of each other into a unit's enable (buf_1: 60 ps apart, and its rise 2.6 times slower than its fall),
* so that at the hand-over the dump's falling enables and the main code's rising ones meet
xbd0 d0_a vss vss vin vin d0 sky130_fd_sc_hd__clkbuf_2
xbd1 d1_a vss vss vin vin d1 sky130_fd_sc_hd__clkbuf_2
xbd2 d2_a vss vss vin vin d2 sky130_fd_sc_hd__clkbuf_2
xbd3 d3_a vss vss vin vin d3 sky130_fd_sc_hd__clkbuf_2
xbd4 d4_a vss vss vin vin d4 sky130_fd_sc_hd__clkbuf_2
xbd5 d5_a vss vss vin vin d5 sky130_fd_sc_hd__clkbuf_2
xbd6 d6_a vss vss vin vin d6 sky130_fd_sc_hd__clkbuf_2
xbd7 d7_a vss vss vin vin d7 sky130_fd_sc_hd__clkbuf_2
xbd8 d8_a vss vss vin vin d8 sky130_fd_sc_hd__clkbuf_2
xbd9 d9_a vss vss vin vin d9 sky130_fd_sc_hd__clkbuf_2
xbd10 d10_a vss vss vin vin d10 sky130_fd_sc_hd__clkbuf_2
xbd11 d11_a vss vss vin vin d11 sky130_fd_sc_hd__clkbuf_2
xbd12 d12_a vss vss vin vin d12 sky130_fd_sc_hd__clkbuf_2
xbd13 d13_a vss vss vin vin d13 sky130_fd_sc_hd__clkbuf_2
xbd14 d14_a vss vss vin vin d14 sky130_fd_sc_hd__clkbuf_2
xbd15 d15_a vss vss vin vin d15 sky130_fd_sc_hd__clkbuf_2
xbd16 d16_a vss vss vin vin d16 sky130_fd_sc_hd__clkbuf_2
xbd17 d17_a vss vss vin vin d17 sky130_fd_sc_hd__clkbuf_2
xbd18 d18_a vss vss vin vin d18 sky130_fd_sc_hd__clkbuf_2
xbd19 d19_a vss vss vin vin d19 sky130_fd_sc_hd__clkbuf_2
xbd20 d20_a vss vss vin vin d20 sky130_fd_sc_hd__clkbuf_2
xbd21 d21_a vss vss vin vin d21 sky130_fd_sc_hd__clkbuf_2
xbd22 d22_a vss vss vin vin d22 sky130_fd_sc_hd__clkbuf_2
xbd23 d23_a vss vss vin vin d23 sky130_fd_sc_hd__clkbuf_2
xbd24 d24_a vss vss vin vin d24 sky130_fd_sc_hd__clkbuf_2
xbd25 d25_a vss vss vin vin d25 sky130_fd_sc_hd__clkbuf_2
xbd26 d26_a vss vss vin vin d26 sky130_fd_sc_hd__clkbuf_2
xbd27 d27_a vss vss vin vin d27 sky130_fd_sc_hd__clkbuf_2
xbd28 d28_a vss vss vin vin d28 sky130_fd_sc_hd__clkbuf_2
xbd29 d29_a vss vss vin vin d29 sky130_fd_sc_hd__clkbuf_2
xbd30 d30_a vss vss vin vin d30 sky130_fd_sc_hd__clkbuf_2
xbd31 d31_a vss vss vin vin d31 sky130_fd_sc_hd__clkbuf_2
xbc0 c0_a vss vss vin vin c0 sky130_fd_sc_hd__clkbuf_2
xbc1 c1_a vss vss vin vin c1 sky130_fd_sc_hd__clkbuf_2
xbc2 c2_a vss vss vin vin c2 sky130_fd_sc_hd__clkbuf_2
xbc3 c3_a vss vss vin vin c3 sky130_fd_sc_hd__clkbuf_2
xbc4 c4_a vss vss vin vin c4 sky130_fd_sc_hd__clkbuf_2
xbc5 c5_a vss vss vin vin c5 sky130_fd_sc_hd__clkbuf_2
xbc6 c6_a vss vss vin vin c6 sky130_fd_sc_hd__clkbuf_2
xbc7 c7_a vss vss vin vin c7 sky130_fd_sc_hd__clkbuf_2
xbc8 c8_a vss vss vin vin c8 sky130_fd_sc_hd__clkbuf_2
xbc9 c9_a vss vss vin vin c9 sky130_fd_sc_hd__clkbuf_2
xbc10 c10_a vss vss vin vin c10 sky130_fd_sc_hd__clkbuf_2
xbc11 c11_a vss vss vin vin c11 sky130_fd_sc_hd__clkbuf_2
xbc12 c12_a vss vss vin vin c12 sky130_fd_sc_hd__clkbuf_2
xbc13 c13_a vss vss vin vin c13 sky130_fd_sc_hd__clkbuf_2
xbc14 c14_a vss vss vin vin c14 sky130_fd_sc_hd__clkbuf_2
xbc15 c15_a vss vss vin vin c15 sky130_fd_sc_hd__clkbuf_2
xbc16 c16_a vss vss vin vin c16 sky130_fd_sc_hd__clkbuf_2
xbc17 c17_a vss vss vin vin c17 sky130_fd_sc_hd__clkbuf_2
xbc18 c18_a vss vss vin vin c18 sky130_fd_sc_hd__clkbuf_2
xbc19 c19_a vss vss vin vin c19 sky130_fd_sc_hd__clkbuf_2
xbc20 c20_a vss vss vin vin c20 sky130_fd_sc_hd__clkbuf_2
xbc21 c21_a vss vss vin vin c21 sky130_fd_sc_hd__clkbuf_2
xbc22 c22_a vss vss vin vin c22 sky130_fd_sc_hd__clkbuf_2
xbc23 c23_a vss vss vin vin c23 sky130_fd_sc_hd__clkbuf_2
xbf0 f0_a vss vss vin vin f0 sky130_fd_sc_hd__clkbuf_2
xbf1 f1_a vss vss vin vin f1 sky130_fd_sc_hd__clkbuf_2
xbf2 f2_a vss vss vin vin f2 sky130_fd_sc_hd__clkbuf_2
xbf3 f3_a vss vss vin vin f3 sky130_fd_sc_hd__clkbuf_2
xbf4 f4_a vss vss vin vin f4 sky130_fd_sc_hd__clkbuf_2
xbf5 f5_a vss vss vin vin f5 sky130_fd_sc_hd__clkbuf_2
xbf6 f6_a vss vss vin vin f6 sky130_fd_sc_hd__clkbuf_2
xbf7 f7_a vss vss vin vin f7 sky130_fd_sc_hd__clkbuf_2
xbqclr qclr_a vss vss vin vin qclr sky130_fd_sc_hd__buf_1
xbwritten written_a vss vss vin vin written sky130_fd_sc_hd__buf_1

* the event path through the bridges takes 0.1 + 2.8 + 0.1 ns (half the dac ramp), 3.0 ns in all
.model gotsag_adc adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.1n fall_delay=0.1n)
.model gotsag_ctrl d_cosim (simulation="$ROOT/build/cosim/gotsag_cosim.so" delay=2.8n)
.model gotsag_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.2n t_fall=0.2n)
.ends gotsag_harness
