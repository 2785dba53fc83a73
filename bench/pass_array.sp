gotsag pass array current with every dump and coarse unit on and the fine units off, the rail from the replica loop

.include ../spice/gotsag_bias.spice

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100
vhold vout 0 1.40
von onsource 0 {vdd}
ron onsource on 100
voff offsource 0 0
roff offsource off 100

xbias vin vss vref nbias pbias vovs rail gotsag_bias

* enables d0 to d31, c0 to c23 and f0 to f7
xarray vin vss vout rail
+ on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on on on on on on on on on
+ off off off off off off off off
+ gotsag_pass_array

.dc vhold 0 {vdd+1m} 50m

.control
set num_threads=1
run
let vout = v(vout)
let array_ma = 1e3 * i(vhold)
set wr_singlescale
set wr_vecnames
wrdata pass_array.txt vout array_ma
meas dc array_at_vref find array_ma at=1.40
meas dc rail_v find v(rail) at=1.40
let unit_ma = array_at_vref / 56
echo "unit_ma = $&unit_ma"
.endc
.end
