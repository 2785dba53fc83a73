gotsag detector delay and release on a 15 mV/ns ramp past each trip point

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_detector.spice
.include ../spice/gotsag_quantizer.spice

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100
vclock clk 0 0
vclear qclr 0 0

* vout 90 mV below VREF and back, then 90 mV above and back, at 15 mV/ns
vsense sensesource 0 dc 1.40 pwl(0 1.40 5n 1.40 11n 1.31 20n 1.31 26n 1.40 35n 1.40 41n 1.49 50n 1.49 56n 1.40 65n 1.40)
rsense sensesource vout 10
cvout vout vss 30f

xbias vin vss vref nbias pbias vovs rail gotsag_bias
* ammeter for the comparators' supply current
vdetector vin detectorsupply 0
xdetector detectorsupply vss vout vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref vout vovs vuds nbias pbias uds clk qclr q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer

* next stage as in the controller harness
xloaduds uds vss vss vin vin udsload sky130_fd_sc_hd__buf_1
xloadovs ovs vss vss vin vin ovsload sky130_fd_sc_hd__buf_1
cwuds uds vss 10f
cwovs ovs vss 10f
cwvuds vuds vss 15f
cwvovs vovs vss 15f

.control
set num_threads=1

* trip points from a coarse dc sweep, then a fine one around each
* The quantizer's error latch needs gmin stepping at most dc points, so the fine sweeps cover 4 mV each.
dc vsense 1.35 1.45 2m
let halfsupply = v(supply)[0] / 2
let lowsupply = v(supply)[0] / 10
let highsupply = 0.9 * v(supply)[0]
set half = "$&halfsupply"
set low = "$&lowsupply"
set high = "$&highsupply"
meas dc udscoarse find v(vout) when v(uds)=$half cross=1
meas dc ovscoarse find v(vout) when v(ovs)=$half cross=1
let udsfrom = udscoarse - 2m
let udsto = udscoarse + 2m
let ovsfrom = ovscoarse - 2m
let ovsto = ovscoarse + 2m
set udsfrom = "$&udsfrom"
set udsto = "$&udsto"
set ovsfrom = "$&ovsfrom"
set ovsto = "$&ovsto"

* each dc run is a plot of its own, so its figures are printed before the next
dc vsense $udsfrom $udsto 0.1m
meas dc udstrip find v(vout) when v(uds)=$half cross=1
meas dc udsref find v(vref) when v(uds)=$half cross=1
meas dc udstap find v(vuds) when v(uds)=$half cross=1
let uds_trip_mv = 1000 * (udsref - udstrip)
let uds_offset_mv = 1000 * (udstap - udstrip)
echo "uds_trip_mv = $&uds_trip_mv"
echo "uds_offset_mv = $&uds_offset_mv"
set udslevel = "$&udstrip"

dc vsense $ovsfrom $ovsto 0.1m
meas dc ovstrip find v(vout) when v(ovs)=$half cross=1
meas dc ovsref find v(vref) when v(ovs)=$half cross=1
meas dc ovstap find v(vovs) when v(ovs)=$half cross=1
let ovs_trip_mv = 1000 * (ovstrip - ovsref)
let ovs_offset_mv = 1000 * (ovstrip - ovstap)
echo "ovs_trip_mv = $&ovs_trip_mv"
echo "ovs_offset_mv = $&ovs_offset_mv"
set ovslevel = "$&ovstrip"

tran 10p 65n
meas tran udsin when v(vout)=$udslevel fall=1
meas tran udsup when v(uds)=$half rise=1
meas tran udsback when v(vout)=$udslevel rise=1
meas tran udsdown when v(uds)=$half fall=1
meas tran ovsin when v(vout)=$ovslevel rise=1
meas tran ovsup when v(ovs)=$half rise=1
meas tran ovsback when v(vout)=$ovslevel fall=1
meas tran ovsdown when v(ovs)=$half fall=1
meas tran udsrise trig v(uds) val=$low rise=1 targ v(uds) val=$high rise=1
meas tran udsfall trig v(uds) val=$high fall=1 targ v(uds) val=$low fall=1
let uds_delay_ns = 1e9 * (udsup - udsin)
let uds_release_ns = 1e9 * (udsdown - udsback)
let ovs_delay_ns = 1e9 * (ovsup - ovsin)
let ovs_release_ns = 1e9 * (ovsdown - ovsback)
meas tran detectorsupply avg i(vdetector) from=1n to=5n
let comparator_ua = 0.5e6 * detectorsupply
let uds_rise_ps = 1e12 * udsrise
let uds_fall_ps = 1e12 * udsfall
echo "uds_delay_ns = $&uds_delay_ns"
echo "uds_release_ns = $&uds_release_ns"
echo "ovs_delay_ns = $&ovs_delay_ns"
echo "ovs_release_ns = $&ovs_release_ns"
echo "uds_rise_ps = $&uds_rise_ps"
echo "uds_fall_ps = $&uds_fall_ps"
echo "comparator_ua = $&comparator_ua"
.endc
.end
