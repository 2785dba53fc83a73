gotsag low rail: replica loop gain, and the rail's bump when 32 dump units switch at once

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_pass_array.spice

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100
vhold vout 0 1.40

xbias vin vss vref nbias pbias vovs rail gotsag_bias
cwrail rail vss 60f

* every dump unit switched at once through its own kit buffer; coarse and fine held off
venable enablesource 0 dc 0 pulse(0 {vdd} 100n 200p 200p 600n 4u)
renable enablesource enable 50
xarray vin vss vout rail
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ gotsag_pass_array
xb0 enable vss vss vin vin d0 sky130_fd_sc_hd__buf_1
xb1 enable vss vss vin vin d1 sky130_fd_sc_hd__buf_1
xb2 enable vss vss vin vin d2 sky130_fd_sc_hd__buf_1
xb3 enable vss vss vin vin d3 sky130_fd_sc_hd__buf_1
xb4 enable vss vss vin vin d4 sky130_fd_sc_hd__buf_1
xb5 enable vss vss vin vin d5 sky130_fd_sc_hd__buf_1
xb6 enable vss vss vin vin d6 sky130_fd_sc_hd__buf_1
xb7 enable vss vss vin vin d7 sky130_fd_sc_hd__buf_1
xb8 enable vss vss vin vin d8 sky130_fd_sc_hd__buf_1
xb9 enable vss vss vin vin d9 sky130_fd_sc_hd__buf_1
xb10 enable vss vss vin vin d10 sky130_fd_sc_hd__buf_1
xb11 enable vss vss vin vin d11 sky130_fd_sc_hd__buf_1
xb12 enable vss vss vin vin d12 sky130_fd_sc_hd__buf_1
xb13 enable vss vss vin vin d13 sky130_fd_sc_hd__buf_1
xb14 enable vss vss vin vin d14 sky130_fd_sc_hd__buf_1
xb15 enable vss vss vin vin d15 sky130_fd_sc_hd__buf_1
xb16 enable vss vss vin vin d16 sky130_fd_sc_hd__buf_1
xb17 enable vss vss vin vin d17 sky130_fd_sc_hd__buf_1
xb18 enable vss vss vin vin d18 sky130_fd_sc_hd__buf_1
xb19 enable vss vss vin vin d19 sky130_fd_sc_hd__buf_1
xb20 enable vss vss vin vin d20 sky130_fd_sc_hd__buf_1
xb21 enable vss vss vin vin d21 sky130_fd_sc_hd__buf_1
xb22 enable vss vss vin vin d22 sky130_fd_sc_hd__buf_1
xb23 enable vss vss vin vin d23 sky130_fd_sc_hd__buf_1
xb24 enable vss vss vin vin d24 sky130_fd_sc_hd__buf_1
xb25 enable vss vss vin vin d25 sky130_fd_sc_hd__buf_1
xb26 enable vss vss vin vin d26 sky130_fd_sc_hd__buf_1
xb27 enable vss vss vin vin d27 sky130_fd_sc_hd__buf_1
xb28 enable vss vss vin vin d28 sky130_fd_sc_hd__buf_1
xb29 enable vss vss vin vin d29 sky130_fd_sc_hd__buf_1
xb30 enable vss vss vin vin d30 sky130_fd_sc_hd__buf_1
xb31 enable vss vss vin vin d31 sky130_fd_sc_hd__buf_1

* a second replica loop, opened at its amplifier's input for the loop gain: the inductor closes it at dc
* and the capacitor injects the ac signal
xloop vin vss vref nbias railopen senseopen feedbackopen gotsag_replica
cwopen railopen vss 60f
lbreak senseopen feedbackopen 1g
cbreak feedbackopen inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let rail_v = v(rail)
let rail_open_v = v(railopen)
echo "rail_v = $&rail_v"
echo "rail_open_v = $&rail_open_v"

ac dec 20 10 1g
let loopgain = -v(senseopen) / v(feedbackopen)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
echo "phase_margin_deg = $&phase_margin_deg"

* the break's 1 GH and 1 F ring for ever in a transient and stall it, so they are made small first
alter lbreak = 1n
alter cbreak = 1f
tran 0.2n 1.3u
let rail_mv = 1e3 * (v(rail) - v(rail)[0])
meas tran bump_mv max rail_mv from=100n to=700n
meas tran settle_up when rail_mv=1 fall=last from=100n to=700n
let recovery_ns = 1e9 * (settle_up - 100n)
echo "recovery_ns = $&recovery_ns"
meas tran dip_mv min rail_mv from=700n to=1.3u
meas tran settle_down when rail_mv=-1 rise=last from=700n to=1.3u
let dip_recovery_ns = 1e9 * (settle_down - 700.2n)
echo "dip_recovery_ns = $&dip_recovery_ns"
.endc
.end
