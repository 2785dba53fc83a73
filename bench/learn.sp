gotsag learning from an empty table, eight load steps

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

* load: eight steps of 0.5 to 3.5 mA, 0.3 us each, every 0.6 us from 0.4 us
vctl ctl 0 pwl(0 0 0.4u 0 0.401u 1 0.7u 1 0.701u 0 1.0u 0 1.001u 1 1.3u 1 1.301u 0 1.6u 0 1.601u 1 1.9u 1 1.901u 0 2.2u 0 2.201u 1 2.5u 1 2.501u 0 2.8u 0 2.801u 1 3.1u 1 3.101u 0 3.4u 0 3.401u 1 3.7u 1 3.701u 0 4.0u 0 4.001u 1 4.3u 1 4.301u 0 4.6u 0 4.601u 1 4.9u 1 4.901u 0)
vload vout load 0
xload load vss ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.tran 50p 5.2u

.control
set num_threads=1
run
.endc
.include gotsag_probe.spice
.control
let vout = v(vout)
let iload = i(vload)
let written = v(xdut.written)
set wr_singlescale
set wr_vecnames
wrdata learn.txt vout iload written
.endc
.end
