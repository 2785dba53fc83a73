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

* vout held at VREF, down to 60 mV below it at 0.5 mV/ns, then up to 60 mV above it, slowly past +5 mV
vsense sensesource 0 pwl(0 1.40 10n 1.40 130n 1.34 162.5n 1.405 272.5n 1.46)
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

.tran 1n 280n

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
