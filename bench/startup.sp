gotsag bias start-up with VIN ramped from zero

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_detector.spice
.include ../spice/gotsag_quantizer.spice

* VIN and VREF ramp from zero in 10 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 pwl(0 0 10u 1.40)
rref refsource vref 100
vclock clk 0 0
vclear qclr 0 0
rsense vref vout 10

* bias current taken from its own supply pin
vbias vin vinbias 0
xbias vinbias vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss vout vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref vout vovs vuds nbias pbias uds clk qclr q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer

.tran 10n 20u

.control
set num_threads=1
run
let ibias = i(vbias)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ibias
.endc
.end
