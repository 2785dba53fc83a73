gotsag pass array current with every dump and coarse unit on and the fine units off

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vhold vout 0 1.40
von onsource 0 {vdd}
ron onsource on 100
voff offsource 0 0
roff offsource off 100

* enables d0 to d31, c0 to c23 and f0 to f7
xarray vin vss vout
+ on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on on on on on on on on on
+ off off off off off off off off
+ gotsag_pass_array

.control
set num_threads=1
op
let array_ma = 1e3 * i(vhold)
let unit_ma = array_ma / 56
echo "array_ma = $&array_ma"
echo "unit_ma = $&unit_ma"
.endc
.end
