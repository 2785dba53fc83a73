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

* load: 0.5 mA from 50 ns, then eight steps to 3.5 mA, 0.3 us each, every 0.6 us from 0.8 us
von on 0 pwl(0 0 50n 0 51n 1)
vctl ctl 0 pwl(0 0 0.8u 0 0.801u 1 1.1u 1 1.101u 0 1.4u 0 1.401u 1 1.7u 1 1.701u 0 2.0u 0 2.001u 1 2.3u 1 2.301u 0 2.6u 0 2.601u 1 2.9u 1 2.901u 0 3.2u 0 3.201u 1 3.5u 1 3.501u 0 3.8u 0 3.801u 1 4.1u 1 4.101u 0 4.4u 0 4.401u 1 4.7u 1 4.701u 0 5.0u 0 5.001u 1 5.3u 1 5.301u 0)
vload vout load 0
xload load vss on ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.option klu
.tran 1n 5.6u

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
