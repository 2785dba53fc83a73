pass unit case, figures printed by measures and echo

vsupply vin 0 {vdd}
rload vin 0 5k

.tran 10p 6n

.control
run
meas tran unit_ma find i(vsupply) at=5n
meas tran fine_ma find i(vsupply) at=5n
meas tran unit_final find i(vsupply) at=5.9n
meas tran driver_delay trig v(vin) val=0.5 rise=1 targ v(vin) val=0.9 rise=1
let driver_delay_ns = 1e9 * driver_delay
echo "driver_delay_ns = $&driver_delay_ns"
.endc
.end
