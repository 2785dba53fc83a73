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
vreset rstin 0 pwl(0 0 30n 0 31n {vdd})
xdut vin vss vout vref clkin rstin written gotsag_harness

* load: teach at 0.6 us, release at 1.2 us, measured step at 1.9 us
vctl ctl 0 pwl(0 0 0.6u 0 0.601u 1 1.2u 1 1.201u 0 1.9u 0 1.901u 1)
vload vout load 0
xload load vss ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.tran 50p 2.5u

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
set wr_singlescale
set wr_vecnames
wrdata step.txt vout iload uds ovs ndump ncoarse
.endc
.end
