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

* load: 0.5 mA from power-up, then eight steps to 3.5 mA, 0.2 us each, every 0.4 us from 0.5 us
von on 0 pwl(0 0 1n 1)
vctl ctl 0 pwl(0 0 0.5u 0 0.501u 1 0.7u 1 0.701u 0 0.9u 0 0.901u 1 1.1u 1 1.101u 0 1.3u 0 1.301u 1 1.5u 1 1.501u 0 1.7u 0 1.701u 1 1.9u 1 1.901u 0 2.1u 0 2.101u 1 2.3u 1 2.301u 0 2.5u 0 2.501u 1 2.7u 1 2.701u 0 2.9u 0 2.901u 1 3.1u 1 3.101u 0 3.3u 0 3.301u 1 3.5u 1 3.501u 0)
vload vout load 0
xload load vss on ctl gotsag_load ibase=0.5m istep=3m

.ic v(vout)=1.40
.option klu
.tran 1n 3.7u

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
