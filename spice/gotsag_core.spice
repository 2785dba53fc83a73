.include gotsag_bias.spice
.include gotsag_detector.spice
.include gotsag_quantizer.spice
.include gotsag_pass_array.spice

.subckt gotsag_core
+ vin vss vout vref clk uds ovs q0 q1 q2 q3 q4 q5 q6 ready err qclr d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ d31 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ f0 f1 f2 f3 f4 f5 f6 f7

* blocks
xbias vin vss nbias pbias vovs gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias uds clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xpass vin vss vout
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ c18 c19 c20 c21 c22 c23 f0 f1 f2 f3 f4 f5 f6 f7 gotsag_pass_array

* output capacitor, 111 plates of 30u x 30u
xcout vout_mim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 $ 111 x 1.8 pF: 200 pF on VOUT
rcout vout vout_mim sky130_fd_pr__res_generic_m4 w=40 l=300 $ 0.35 ohm: metal-4 straps across the bank

* reference decoupling
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 3 x 1.8 pF: 5 pF holds VREF against latch kickback

* sense line from the pass array to the detector and quantizer
rsense vout voutsense sky130_fd_pr__res_generic_m3 w=1 l=200 $ 9 ohm: 200 um of 1 um metal 3

* estimated wire loads
cw_vuds vuds vss 15f $ estimated wire load
cw_vovs vovs vss 15f $ estimated wire load
cw_nbias nbias vss 20f $ estimated wire load
cw_pbias pbias vss 10f $ estimated wire load
cw_sense voutsense vss 30f $ estimated wire load
cw_uds uds vss 10f $ estimated wire load
cw_ovs ovs vss 10f $ estimated wire load
cw_ready ready vss 10f $ estimated wire load
cw_err err vss 10f $ estimated wire load
cw_qclr qclr vss 10f $ estimated wire load
cw_clk clk vss 20f $ estimated wire load
cw_q0 q0 vss 8f $ estimated wire load
cw_q1 q1 vss 8f $ estimated wire load
cw_q2 q2 vss 8f $ estimated wire load
cw_q3 q3 vss 8f $ estimated wire load
cw_q4 q4 vss 8f $ estimated wire load
cw_q5 q5 vss 8f $ estimated wire load
cw_q6 q6 vss 8f $ estimated wire load
cw_d0 d0 vss 12f $ estimated wire load
cw_d1 d1 vss 12f $ estimated wire load
cw_d2 d2 vss 12f $ estimated wire load
cw_d3 d3 vss 12f $ estimated wire load
cw_d4 d4 vss 12f $ estimated wire load
cw_d5 d5 vss 12f $ estimated wire load
cw_d6 d6 vss 12f $ estimated wire load
cw_d7 d7 vss 12f $ estimated wire load
cw_d8 d8 vss 12f $ estimated wire load
cw_d9 d9 vss 12f $ estimated wire load
cw_d10 d10 vss 12f $ estimated wire load
cw_d11 d11 vss 12f $ estimated wire load
cw_d12 d12 vss 12f $ estimated wire load
cw_d13 d13 vss 12f $ estimated wire load
cw_d14 d14 vss 12f $ estimated wire load
cw_d15 d15 vss 12f $ estimated wire load
cw_d16 d16 vss 12f $ estimated wire load
cw_d17 d17 vss 12f $ estimated wire load
cw_d18 d18 vss 12f $ estimated wire load
cw_d19 d19 vss 12f $ estimated wire load
cw_d20 d20 vss 12f $ estimated wire load
cw_d21 d21 vss 12f $ estimated wire load
cw_d22 d22 vss 12f $ estimated wire load
cw_d23 d23 vss 12f $ estimated wire load
cw_d24 d24 vss 12f $ estimated wire load
cw_d25 d25 vss 12f $ estimated wire load
cw_d26 d26 vss 12f $ estimated wire load
cw_d27 d27 vss 12f $ estimated wire load
cw_d28 d28 vss 12f $ estimated wire load
cw_d29 d29 vss 12f $ estimated wire load
cw_d30 d30 vss 12f $ estimated wire load
cw_d31 d31 vss 12f $ estimated wire load
cw_c0 c0 vss 12f $ estimated wire load
cw_c1 c1 vss 12f $ estimated wire load
cw_c2 c2 vss 12f $ estimated wire load
cw_c3 c3 vss 12f $ estimated wire load
cw_c4 c4 vss 12f $ estimated wire load
cw_c5 c5 vss 12f $ estimated wire load
cw_c6 c6 vss 12f $ estimated wire load
cw_c7 c7 vss 12f $ estimated wire load
cw_c8 c8 vss 12f $ estimated wire load
cw_c9 c9 vss 12f $ estimated wire load
cw_c10 c10 vss 12f $ estimated wire load
cw_c11 c11 vss 12f $ estimated wire load
cw_c12 c12 vss 12f $ estimated wire load
cw_c13 c13 vss 12f $ estimated wire load
cw_c14 c14 vss 12f $ estimated wire load
cw_c15 c15 vss 12f $ estimated wire load
cw_c16 c16 vss 12f $ estimated wire load
cw_c17 c17 vss 12f $ estimated wire load
cw_c18 c18 vss 12f $ estimated wire load
cw_c19 c19 vss 12f $ estimated wire load
cw_c20 c20 vss 12f $ estimated wire load
cw_c21 c21 vss 12f $ estimated wire load
cw_c22 c22 vss 12f $ estimated wire load
cw_c23 c23 vss 12f $ estimated wire load
cw_f0 f0 vss 12f $ estimated wire load
cw_f1 f1 vss 12f $ estimated wire load
cw_f2 f2 vss 12f $ estimated wire load
cw_f3 f3 vss 12f $ estimated wire load
cw_f4 f4 vss 12f $ estimated wire load
cw_f5 f5 vss 12f $ estimated wire load
cw_f6 f6 vss 12f $ estimated wire load
cw_f7 f7 vss 12f $ estimated wire load
.ends gotsag_core
