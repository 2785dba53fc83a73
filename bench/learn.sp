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
vreset rstin 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vin vss vout vref clkin rstin written gotsag_harness

* load: 0.5 mA from 50 ns, then eight steps to 3.5 mA, 0.2 us each, every 0.4 us from 0.4 us
von on 0 pwl(0 0 50n 0 51n 1)
vctl ctl 0 pwl(0 0 0.4u 0 0.401u 1 0.6u 1 0.601u 0 0.8u 0 0.801u 1 1.0u 1 1.001u 0 1.2u 0 1.201u 1 1.4u 1 1.401u 0 1.6u 0 1.601u 1 1.8u 1 1.801u 0 2.0u 0 2.001u 1 2.2u 1 2.201u 0 2.4u 0 2.401u 1 2.6u 1 2.601u 0 2.8u 0 2.801u 1 3.0u 1 3.001u 0 3.2u 0 3.201u 1 3.4u 1 3.401u 0)
vload vout load 0
xload load vss on ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.option klu
.tran 1n 3.6u

.control
set num_threads=1
run
.endc
.include gotsag_probe.spice
.control
let vout = v(vout)
let iload = i(vload)
let written = v(written)
set wr_singlescale
set wr_vecnames
wrdata learn.txt vout iload written
.endc
.end
