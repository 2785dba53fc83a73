gotsag coarse and fine pass unit currents against vout, and the driver delay

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_pass_unit.spice
.include ../spice/gotsag_pass_fine.spice

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100

* low rail from the replica loop
xbias vin vss vref nbias pbias vovs rail gotsag_bias

* enable, held high in the dc sweep and rising at 1 ns in the transient
venable enablesource 0 dc {vdd} pulse(0 {vdd} 1n 200p 200p 10n 20n)
renable enablesource enablein 50
xbunit enablein vss vss vin vin enunit sky130_fd_sc_hd__buf_1
xbfine enablein vss vss vin vin enfine sky130_fd_sc_hd__buf_1
cwunit enunit vss 12f
cwfine enfine vss 12f

* vout, swept in the dc sweep and held at VREF in the transient
vsweep vout 0 1.40
vmunit unitout vout 0
vmfine fineout vout 0

xunit vin vss unitout rail enunit gotsag_pass_unit
xfine vin vss fineout rail enfine gotsag_pass_fine

.dc vsweep 0 {vdd+1m} 10m
.tran 2p 6n

.control
set num_threads=1
save all @r.xbias.xreplica.xr.rbody[i]
run

setplot dc1
let vout = v(vout)
let iunit = 1e3 * i(vmunit)
let ifine = 1e3 * i(vmfine)
set wr_singlescale
set wr_vecnames
wrdata unit.txt vout iunit ifine
meas dc unit_ma find iunit at=1.40
meas dc fine_ma find ifine at=1.40
let ratio = ifine / iunit
meas dc fine_ratio find ratio at=1.40
meas dc rail_v find v(rail) at=1.40
let reference = 1e6 * @r.xbias.xreplica.xr.rbody[i]
meas dc iref_ua find reference at=1.40

setplot tran1
let iunit = i(vmunit)
let half = v(supply)[0] / 2
meas tran unit_final find iunit at=5.9n
let unit_half = unit_final / 2
meas tran driver_delay trig v(enunit) val=$&half rise=1 targ iunit val=$&unit_half rise=1
let driver_delay_ns = 1e9 * driver_delay
echo "driver_delay_ns = $&driver_delay_ns"
.endc
.end
