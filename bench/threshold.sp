gotsag detector thresholds against the ladder, one mismatch sample a run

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

* vout held at VREF, then ramped slowly through each window, 8 to 42 mV from VREF
vsense sensesource 0 pwl(0 1.40 10n 1.40 15n 1.392 105n 1.358 110n 1.408 200n 1.442)
rsense sensesource vout 10
cvout vout vss 1p

xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss vout vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref vout vovs vuds nbias pbias uds clk qclr q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xloaduds uds vss vss vin vin udsload sky130_fd_sc_hd__buf_1
xloadovs ovs vss vss vin vin ovsload sky130_fd_sc_hd__buf_1
cwuds uds vss 10f
cwovs ovs vss 10f
cwvuds vuds vss 15f
cwvovs vovs vss 15f

.tran 1n 200n

.control
set num_threads=1
run
let vout = v(vout)
let vref = v(vref)
let uds = v(uds)
let ovs = v(ovs)
set wr_singlescale
set wr_vecnames
wrdata threshold.txt vout vref uds ovs
.endc
.end
