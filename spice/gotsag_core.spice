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
xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias uds clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xpass vin vss vout rail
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
cw_rail rail vss 60f $ estimated wire load, the rail strap across the pass array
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
.ends gotsag_core
