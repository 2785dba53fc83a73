composed deck case

.include harness.spice
.include cells/listed_block.spice
.param uds_trip=25m ovs_trip=25m
vsupply supply 0 {vdd}
.model ctrl d_cosim (simulation="$ROOT/build/cosim/gotsag_cosim.so")
.end
