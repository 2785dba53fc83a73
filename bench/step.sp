gotsag load step with a table learned from one step

.include gotsag_harness.spice
.include gotsag_load.spice

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clkin 50
vreset rstin 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vin vss vout vref clkin rstin written gotsag_harness

* load: 0.5 mA from power-up, teach at 0.5 us, release at 0.9 us, measured step at 1.5 us
von on 0 pwl(0 0 1n 1)
vctl ctl 0 pwl(0 0 0.5u 0 0.501u 1 0.9u 1 0.901u 0 1.5u 0 1.501u 1)
vload vout load 0
xload load vss on ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.option klu
.tran 1n 1.9u

.control
set num_threads=1
run
.endc
.include gotsag_probe.spice
.control
let vout = v(vout)
let iload = i(vload)
let uds = v(xdut.uds)
let ovs = v(xdut.ovs)
let strobe = v(xdut.xcore.xquantizer.strobe)
let sense = v(xdut.xcore.voutsense)
let vrefin = v(vref)
let tap0 = v(xdut.xcore.xquantizer.tap0)
let tap1 = v(xdut.xcore.xquantizer.tap1)
let tap2 = v(xdut.xcore.xquantizer.tap2)
let tap3 = v(xdut.xcore.xquantizer.tap3)
let tap4 = v(xdut.xcore.xquantizer.tap4)
let tap5 = v(xdut.xcore.xquantizer.tap5)
let tap6 = v(xdut.xcore.xquantizer.tap6)
set wr_singlescale
set wr_vecnames
wrdata step.txt vout iload uds ovs ndump ncoarse nfine strobe sense vrefin tap0 tap1 tap2 tap3 tap4 tap5 tap6
.endc
.end
