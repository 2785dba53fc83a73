gotsag steady ripple at 2 mA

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

* 2 mA from power-up; the last 1 us is judged, after up to 2 us of start-up windows and releases
von on 0 pwl(0 0 1n 1)
vctl ctl 0 0
vload vout load 0
xload load vss on ctl gotsag_load ibase=2m istep=0

.ic v(vout)=1.40
.option klu
.tran 1n 3u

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
wrdata ripple.txt vout iload uds ovs ncoarse nfine
.endc
.end
