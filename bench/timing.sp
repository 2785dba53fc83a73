gotsag detector and quantizer timing on a droop and an overshoot, with the flash taps and a latch offset check

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_detector.spice
.include ../spice/gotsag_quantizer.spice

* trip levels from the threshold bench, VREF - VOUT for uds and VOUT - VREF for ovs
.param uds_trip=25m ovs_trip=25m

* tap3 as drawn, 45.1 of the ladder's 46.73 units
.param tap3_level={1.40*45.1/46.7333}

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100
vudstrip udstrip 0 {uds_trip}
vovstrip ovstrip 0 {ovs_trip}

* clock held high until the first falling edge at 35 ns, so the error latch starts precharged
vclock clocksource 0 pulse({vdd} 0 35n 200p 200p 9.8n 20n)
rclock clocksource clkin 50
xbclk clkin vss vss vin vin clk sky130_fd_sc_hd__clkbuf_4

* qclr high at the start so the strobe latch starts reset, then once after the droop and after each offset strobe
vclear clearsource 0 pwl(0 {vdd} 5n {vdd} 5.2n 0
+ 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0
+ 125n 0 125.2n {vdd} 130n {vdd} 130.2n 0
+ 155n 0 155.2n {vdd} 160n {vdd} 160.2n 0
+ 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0
+ 215n 0 215.2n {vdd} 220n {vdd} 220.2n 0)
rclear clearsource clearin 50
xbclear clearin vss vss vin vin qclr sky130_fd_sc_hd__buf_1

* vout droops at 15 mV/ns to 100 mV below VREF, rises to 50 mV above, returns to VREF,
* then takes four fast steps to 2 mV below tap3 and 2, 3 and 4 mV above it
vsense sensesource 0 pwl(0 1.40 20n 1.40 26.667n 1.30 60n 1.30 70n 1.45 100n 1.45 103.333n 1.40
+ 110n 1.40 111n {tap3_level-2m} 130n {tap3_level-2m} 131n 1.40
+ 140n 1.40 141n {tap3_level+2m} 160n {tap3_level+2m} 161n 1.40
+ 170n 1.40 171n {tap3_level+3m} 190n {tap3_level+3m} 191n 1.40
+ 200n 1.40 201n {tap3_level+4m} 220n {tap3_level+4m} 221n 1.40)
rsource sensesource vout 1

* output capacitor and sense line of the core, which take the latches' kickback
xcout vout_mim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 $ 111 x 1.8 pF: 200 pF on VOUT
rcout vout vout_mim sky130_fd_pr__res_generic_m4 w=40 l=300 $ 0.35 ohm: metal-4 straps across the bank
rsense vout voutsense sky130_fd_pr__res_generic_m3 w=1 l=200 $ 9 ohm: 200 um of 1 um metal 3

* blocks, wired as in the core
xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias uds clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 3 x 1.8 pF: the core's reference decoupling

* estimated wire loads of the core
cw_vuds vuds vss 15f
cw_vovs vovs vss 15f
cw_nbias nbias vss 20f
cw_pbias pbias vss 10f
cw_sense voutsense vss 30f
cw_uds uds vss 10f
cw_ovs ovs vss 10f
cw_ready ready vss 10f
cw_err err vss 10f
cw_qclr qclr vss 10f
cw_clk clk vss 20f
cw_q0 q0 vss 8f
cw_q1 q1 vss 8f
cw_q2 q2 vss 8f
cw_q3 q3 vss 8f
cw_q4 q4 vss 8f
cw_q5 q5 vss 8f
cw_q6 q6 vss 8f

* next stage, as in the harness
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

.tran 10p 230n

.control
set num_threads=1
run

let half = v(supply)[0] / 2
let udstrip = v(udstrip)[0]
let ovstrip = v(ovstrip)[0]
let below = v(vref) - v(voutsense)
let above = v(voutsense) - v(vref)
let strobe = v(xquantizer.strobe)

* taps at the operating point
let tap0_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap0)[0])
let tap1_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap1)[0])
let tap2_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap2)[0])
let tap3_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap3)[0])
let tap4_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap4)[0])
let tap5_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap5)[0])
let tap6_mv = 1e3 * (v(vref)[0] - v(xquantizer.tap6)[0])
echo "tap0_mv = $&tap0_mv"
echo "tap1_mv = $&tap1_mv"
echo "tap2_mv = $&tap2_mv"
echo "tap3_mv = $&tap3_mv"
echo "tap4_mv = $&tap4_mv"
echo "tap5_mv = $&tap5_mv"
echo "tap6_mv = $&tap6_mv"

* droop
meas tran uds_delay trig below val=$&udstrip rise=1 targ v(uds) val=$&half rise=1
meas tran strobe_delay trig v(uds) val=$&half rise=1 targ strobe val=$&half rise=1
meas tran ready_delay trig strobe val=$&half rise=1 targ v(ready) val=$&half rise=1
meas tran clear_delay trig v(qclr) val=$&half rise=1 td=30n targ v(ready) val=$&half fall=1 td=30n

* recovery and overshoot
meas tran uds_release trig below val=$&udstrip fall=1 targ v(uds) val=$&half fall=1
meas tran ovs_delay trig above val=$&ovstrip rise=1 targ v(ovs) val=$&half rise=1
meas tran ovs_release trig above val=$&ovstrip fall=1 targ v(ovs) val=$&half fall=1

* error latch, cleared at the 75 ns clock edge and set at the 115 ns one
meas tran err_set trig v(clk) val=$&half fall=1 td=110n targ v(err) val=$&half rise=1 td=110n
meas tran err_reset trig v(clk) val=$&half fall=1 td=70n targ v(err) val=$&half fall=1 td=70n

let uds_delay_ns = 1e9 * uds_delay
let strobe_delay_ns = 1e9 * strobe_delay
let ready_delay_ns = 1e9 * ready_delay
let clear_delay_ns = 1e9 * clear_delay
let uds_release_ns = 1e9 * uds_release
let ovs_delay_ns = 1e9 * ovs_delay
let ovs_release_ns = 1e9 * ovs_release
let err_delay_ns = 1e9 * err_set
if err_reset > err_set
  let err_delay_ns = 1e9 * err_reset
end
echo "uds_delay_ns = $&uds_delay_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "ready_delay_ns = $&ready_delay_ns"
echo "clear_delay_ns = $&clear_delay_ns"
echo "uds_release_ns = $&uds_release_ns"
echo "ovs_delay_ns = $&ovs_delay_ns"
echo "ovs_release_ns = $&ovs_release_ns"
echo "err_delay_ns = $&err_delay_ns"

* flash latch 3 against vout near its tap, the margin taken as the strobe starts and q3 held after it
let early = v(supply)[0] / 10
let margin = 1e3 * (v(voutsense) - v(xquantizer.tap3))
meas tran flash_margin_1_mv find margin when strobe=$&early rise=2
meas tran flash_margin_2_mv find margin when strobe=$&early rise=3
meas tran flash_margin_3_mv find margin when strobe=$&early rise=4
meas tran flash_margin_4_mv find margin when strobe=$&early rise=5
meas tran level_1 find v(q3) at=125n
meas tran level_2 find v(q3) at=155n
meas tran level_3 find v(q3) at=185n
meas tran level_4 find v(q3) at=215n
let flash_q3_1 = level_1 gt half
let flash_q3_2 = level_2 gt half
let flash_q3_3 = level_3 gt half
let flash_q3_4 = level_4 gt half
echo "flash_q3_1 = $&flash_q3_1"
echo "flash_q3_2 = $&flash_q3_2"
echo "flash_q3_3 = $&flash_q3_3"
echo "flash_q3_4 = $&flash_q3_4"

set wr_singlescale
set wr_vecnames
let vout = v(voutsense)
let vref = v(vref)
let uds = v(uds)
let ovs = v(ovs)
let ready = v(ready)
let qclr = v(qclr)
let clk = v(clk)
let err = v(err)
let q3 = v(q3)
wrdata timing.txt vout vref uds ovs strobe ready qclr clk err q3
.endc
.end
