gotsag output noise of the pass array at a fixed 2 mA code, an estimate from .noise

.include ../spice/gotsag_bias.spice
.include ../spice/gotsag_pass_array.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1 noisy=0
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100 noisy=0

xbias vin vss vref nbias pbias vovs rail gotsag_bias

* eleven coarse units on, about 2 mA at VOUT 1.40 V at every corner; every other enable low
venable on 0 {vdd}
xarray vin vss vout rail
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on on on on on on on on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ gotsag_pass_array

* load: a noiseless 2 mA sink; VOUT settles where the four units carry it
iload vout 0 dc 2m
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111

* the controller holds its code between clock edges, so the loop gives no gain here and the result is the open
* array's noise into 200 pF; the clocked loop's own ripple is the ripple bench's figure
.noise v(vout) vsupply dec 20 10 100meg

.control
set num_threads=1
op
let vout_dc = v(vout)
echo "vout_dc_v = $&vout_dc"
run
setplot noise1
* 20 points a decade from 10 Hz: 1 kHz is point 40 and 1 MHz point 100
let density_1k = onoise_spectrum[40] * 1e9
let density_1meg = onoise_spectrum[100] * 1e9
echo "noise_density_1khz_nv = $&density_1k"
echo "noise_density_1mhz_nv = $&density_1meg"
setplot noise2
let total_uv = onoise_total * 1e6
echo "noise_total_uv = $&total_uv"
.endc
.end
