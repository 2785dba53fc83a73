gotsag flash latch trip points against the ladder taps, one mismatch sample a run

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100

* error latch clock held low, it is not under test
vclock clocksource 0 0
rclock clocksource clkin 50
xbclk clkin vss vss vin vin clk sky130_fd_sc_hd__clkbuf_4

* strobe edge on the quantizer's uds input, apart from the detector, which stays tripped below 25 mV
* in each 20 ns level uds rises at 6 ns, q0..q6 and ready are read at 12 ns, qclr is high from 13 to 17 ns
* and uds falls at 15 ns
vfire firesource 0 pulse(0 {vdd} 26n 200p 200p 8.8n 20n)
rfire firesource firein 50
xbfire firein vss vss vin vin fire sky130_fd_sc_hd__buf_1

* qclr high at the start so the strobe latch starts reset
vclear clearsource 0 pulse({vdd} 0 17n 200p 200p 15.8n 20n)
rclear clearsource clearin 50
xbclear clearin vss vss vin vin qclr sky130_fd_sc_hd__buf_1

* vout staircase, 20 mV above VREF to 120 mV below it, in 0.5 mV steps from 25 to 73 mV below and 1 mV steps elsewhere
* The range is this wide because the latch offsets spread by 12 to 19 mV sigma with mismatch, so a narrower
* staircase leaves trip points outside it. The first level is strobed twice and its first strobe is not read,
* so every level that is read follows a strobe 20 ns before it. A latch's tail floats between strobes and takes
* microseconds to settle, so a strobe after a long idle trips several mV away from one 20 ns after the last.
* the staircase and the fire and clear pulses are written by bench/taps_staircase.py
vsense sensesource 0 pwl(0 1.4200 40n 1.4200 40.2n 1.4200 60n 1.4200 60.2n 1.4190 80n 1.4190 80.2n 1.4180
+ 100n 1.4180 100.2n 1.4170 120n 1.4170 120.2n 1.4160 140n 1.4160 140.2n 1.4150 160n 1.4150 160.2n 1.4140
+ 180n 1.4140 180.2n 1.4130 200n 1.4130 200.2n 1.4120 220n 1.4120 220.2n 1.4110 240n 1.4110 240.2n 1.4100
+ 260n 1.4100 260.2n 1.4090 280n 1.4090 280.2n 1.4080 300n 1.4080 300.2n 1.4070 320n 1.4070 320.2n 1.4060
+ 340n 1.4060 340.2n 1.4050 360n 1.4050 360.2n 1.4040 380n 1.4040 380.2n 1.4030 400n 1.4030 400.2n 1.4020
+ 420n 1.4020 420.2n 1.4010 440n 1.4010 440.2n 1.4000 460n 1.4000 460.2n 1.3990 480n 1.3990 480.2n 1.3980
+ 500n 1.3980 500.2n 1.3970 520n 1.3970 520.2n 1.3960 540n 1.3960 540.2n 1.3950 560n 1.3950 560.2n 1.3940
+ 580n 1.3940 580.2n 1.3930 600n 1.3930 600.2n 1.3920 620n 1.3920 620.2n 1.3910 640n 1.3910 640.2n 1.3900
+ 660n 1.3900 660.2n 1.3890 680n 1.3890 680.2n 1.3880 700n 1.3880 700.2n 1.3870 720n 1.3870 720.2n 1.3860
+ 740n 1.3860 740.2n 1.3850 760n 1.3850 760.2n 1.3840 780n 1.3840 780.2n 1.3830 800n 1.3830 800.2n 1.3820
+ 820n 1.3820 820.2n 1.3810 840n 1.3810 840.2n 1.3800 860n 1.3800 860.2n 1.3790 880n 1.3790 880.2n 1.3780
+ 900n 1.3780 900.2n 1.3770 920n 1.3770 920.2n 1.3760 940n 1.3760 940.2n 1.3750 960n 1.3750 960.2n 1.3745
+ 980n 1.3745 980.2n 1.3740 1000n 1.3740 1000.2n 1.3735 1020n 1.3735 1020.2n 1.3730 1040n 1.3730 1040.2n 1.3725
+ 1060n 1.3725 1060.2n 1.3720 1080n 1.3720 1080.2n 1.3715 1100n 1.3715 1100.2n 1.3710 1120n 1.3710 1120.2n 1.3705
+ 1140n 1.3705 1140.2n 1.3700 1160n 1.3700 1160.2n 1.3695 1180n 1.3695 1180.2n 1.3690 1200n 1.3690 1200.2n 1.3685
+ 1220n 1.3685 1220.2n 1.3680 1240n 1.3680 1240.2n 1.3675 1260n 1.3675 1260.2n 1.3670 1280n 1.3670 1280.2n 1.3665
+ 1300n 1.3665 1300.2n 1.3660 1320n 1.3660 1320.2n 1.3655 1340n 1.3655 1340.2n 1.3650 1360n 1.3650 1360.2n 1.3645
+ 1380n 1.3645 1380.2n 1.3640 1400n 1.3640 1400.2n 1.3635 1420n 1.3635 1420.2n 1.3630 1440n 1.3630 1440.2n 1.3625
+ 1460n 1.3625 1460.2n 1.3620 1480n 1.3620 1480.2n 1.3615 1500n 1.3615 1500.2n 1.3610 1520n 1.3610 1520.2n 1.3605
+ 1540n 1.3605 1540.2n 1.3600 1560n 1.3600 1560.2n 1.3595 1580n 1.3595 1580.2n 1.3590 1600n 1.3590 1600.2n 1.3585
+ 1620n 1.3585 1620.2n 1.3580 1640n 1.3580 1640.2n 1.3575 1660n 1.3575 1660.2n 1.3570 1680n 1.3570 1680.2n 1.3565
+ 1700n 1.3565 1700.2n 1.3560 1720n 1.3560 1720.2n 1.3555 1740n 1.3555 1740.2n 1.3550 1760n 1.3550 1760.2n 1.3545
+ 1780n 1.3545 1780.2n 1.3540 1800n 1.3540 1800.2n 1.3535 1820n 1.3535 1820.2n 1.3530 1840n 1.3530 1840.2n 1.3525
+ 1860n 1.3525 1860.2n 1.3520 1880n 1.3520 1880.2n 1.3515 1900n 1.3515 1900.2n 1.3510 1920n 1.3510 1920.2n 1.3505
+ 1940n 1.3505 1940.2n 1.3500 1960n 1.3500 1960.2n 1.3495 1980n 1.3495 1980.2n 1.3490 2000n 1.3490 2000.2n 1.3485
+ 2020n 1.3485 2020.2n 1.3480 2040n 1.3480 2040.2n 1.3475 2060n 1.3475 2060.2n 1.3470 2080n 1.3470 2080.2n 1.3465
+ 2100n 1.3465 2100.2n 1.3460 2120n 1.3460 2120.2n 1.3455 2140n 1.3455 2140.2n 1.3450 2160n 1.3450 2160.2n 1.3445
+ 2180n 1.3445 2180.2n 1.3440 2200n 1.3440 2200.2n 1.3435 2220n 1.3435 2220.2n 1.3430 2240n 1.3430 2240.2n 1.3425
+ 2260n 1.3425 2260.2n 1.3420 2280n 1.3420 2280.2n 1.3415 2300n 1.3415 2300.2n 1.3410 2320n 1.3410 2320.2n 1.3405
+ 2340n 1.3405 2340.2n 1.3400 2360n 1.3400 2360.2n 1.3395 2380n 1.3395 2380.2n 1.3390 2400n 1.3390 2400.2n 1.3385
+ 2420n 1.3385 2420.2n 1.3380 2440n 1.3380 2440.2n 1.3375 2460n 1.3375 2460.2n 1.3370 2480n 1.3370 2480.2n 1.3365
+ 2500n 1.3365 2500.2n 1.3360 2520n 1.3360 2520.2n 1.3355 2540n 1.3355 2540.2n 1.3350 2560n 1.3350 2560.2n 1.3345
+ 2580n 1.3345 2580.2n 1.3340 2600n 1.3340 2600.2n 1.3335 2620n 1.3335 2620.2n 1.3330 2640n 1.3330 2640.2n 1.3325
+ 2660n 1.3325 2660.2n 1.3320 2680n 1.3320 2680.2n 1.3315 2700n 1.3315 2700.2n 1.3310 2720n 1.3310 2720.2n 1.3305
+ 2740n 1.3305 2740.2n 1.3300 2760n 1.3300 2760.2n 1.3295 2780n 1.3295 2780.2n 1.3290 2800n 1.3290 2800.2n 1.3285
+ 2820n 1.3285 2820.2n 1.3280 2840n 1.3280 2840.2n 1.3275 2860n 1.3275 2860.2n 1.3270 2880n 1.3270 2880.2n 1.3260
+ 2900n 1.3260 2900.2n 1.3250 2920n 1.3250 2920.2n 1.3240 2940n 1.3240 2940.2n 1.3230 2960n 1.3230 2960.2n 1.3220
+ 2980n 1.3220 2980.2n 1.3210 3000n 1.3210 3000.2n 1.3200 3020n 1.3200 3020.2n 1.3190 3040n 1.3190 3040.2n 1.3180
+ 3060n 1.3180 3060.2n 1.3170 3080n 1.3170 3080.2n 1.3160 3100n 1.3160 3100.2n 1.3150 3120n 1.3150 3120.2n 1.3140
+ 3140n 1.3140 3140.2n 1.3130 3160n 1.3130 3160.2n 1.3120 3180n 1.3120 3180.2n 1.3110 3200n 1.3110 3200.2n 1.3100
+ 3220n 1.3100 3220.2n 1.3090 3240n 1.3090 3240.2n 1.3080 3260n 1.3080 3260.2n 1.3070 3280n 1.3070 3280.2n 1.3060
+ 3300n 1.3060 3300.2n 1.3050 3320n 1.3050 3320.2n 1.3040 3340n 1.3040 3340.2n 1.3030 3360n 1.3030 3360.2n 1.3020
+ 3380n 1.3020 3380.2n 1.3010 3400n 1.3010 3400.2n 1.3000 3420n 1.3000 3420.2n 1.2990 3440n 1.2990 3440.2n 1.2980
+ 3460n 1.2980 3460.2n 1.2970 3480n 1.2970 3480.2n 1.2960 3500n 1.2960 3500.2n 1.2950 3520n 1.2950 3520.2n 1.2940
+ 3540n 1.2940 3540.2n 1.2930 3560n 1.2930 3560.2n 1.2920 3580n 1.2920 3580.2n 1.2910 3600n 1.2910 3600.2n 1.2900
+ 3620n 1.2900 3620.2n 1.2890 3640n 1.2890 3640.2n 1.2880 3660n 1.2880 3660.2n 1.2870 3680n 1.2870 3680.2n 1.2860
+ 3700n 1.2860 3700.2n 1.2850 3720n 1.2850 3720.2n 1.2840 3740n 1.2840 3740.2n 1.2830 3760n 1.2830 3760.2n 1.2820
+ 3780n 1.2820 3780.2n 1.2810 3800n 1.2810 3800.2n 1.2800
+ )
rsource sensesource vout 1

* output capacitor and sense line of the core
xcout vout_mim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 $ 111 x 1.8 pF: 200 pF on VOUT
rcout vout vout_mim sky130_fd_pr__res_generic_m4 w=40 l=300 $ 0.35 ohm: metal-4 straps across the bank
rsense vout voutsense sky130_fd_pr__res_generic_m3 w=1 l=200 $ 9 ohm: 200 um of 1 um metal 3

* blocks, wired as in the core except for uds
xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias fire clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 3 x 1.8 pF: the core's reference decoupling

* estimated wire loads of the core
cw_vuds vuds vss 15f
cw_vovs vovs vss 15f
cw_nbias nbias vss 20f
cw_pbias pbias vss 10f
cw_sense voutsense vss 30f
cw_uds uds vss 10f
cw_fire fire vss 10f
cw_ovs ovs vss 10f
cw_ready ready vss 10f
cw_err err vss 10f
cw_qclr qclr vss 10f
cw_clk clk vss 20f
cw_q0 q0 vss 8f
cw_q1 q1 vss 8f
cw_q2 q2 vss 8f
cw_q3 q3 vss 8f
cw_q4 q4 vss 8f
cw_q5 q5 vss 8f
cw_q6 q6 vss 8f

* next stage, as in the harness
xbuds uds vss vss vin vin uds_in sky130_fd_sc_hd__buf_1
xbovs ovs vss vss vin vin ovs_in sky130_fd_sc_hd__buf_1
xbready ready vss vss vin vin ready_in sky130_fd_sc_hd__buf_1
xberr err vss vss vin vin err_in sky130_fd_sc_hd__buf_1
xbq0 q0 vss vss vin vin q0_in sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vin vin q1_in sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vin vin q2_in sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vin vin q3_in sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vin vin q4_in sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vin vin q5_in sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vin vin q6_in sky130_fd_sc_hd__buf_1

.tran 50p 3820n

.control
set num_threads=1
save vin vref voutsense ready q0 q1 q2 q3 q4 q5 q6
+ xquantizer.tap0 xquantizer.tap1 xquantizer.tap2 xquantizer.tap3 xquantizer.tap4 xquantizer.tap5 xquantizer.tap6
run

* resample on the 50 ps .tran step, so each level's samples are plain indices
linearize
let step = 50p
let half = v(vin)[0] / 2

* taps at the operating point
let taps = vector(7)
let taps[0] = 1e3 * (v(vref)[0] - v(xquantizer.tap0)[0])
let taps[1] = 1e3 * (v(vref)[0] - v(xquantizer.tap1)[0])
let taps[2] = 1e3 * (v(vref)[0] - v(xquantizer.tap2)[0])
let taps[3] = 1e3 * (v(vref)[0] - v(xquantizer.tap3)[0])
let taps[4] = 1e3 * (v(vref)[0] - v(xquantizer.tap4)[0])
let taps[5] = 1e3 * (v(vref)[0] - v(xquantizer.tap5)[0])
let taps[6] = 1e3 * (v(vref)[0] - v(xquantizer.tap6)[0])

* read each level before its strobe and after ready
* found is 0 until q_k first reads high, 1 once a trip is found, -1 if q_k was already high at the first level
let trips = vector(7) * 0
let found = vector(7) * 0
let code = vector(7) * 0
let depth = 0
let unready = 0
let uncleared = 0
let bubbles = 0
let n = 1
while n lt 190
  let before = floor((25.5n + n * 20n) / step + 0.5)
  let after = before + floor(6.5n / step + 0.5)
  let previous = depth
  let depth = 1e3 * (v(vref)[before] - v(voutsense)[before])

  let stale = v(ready)[before] gt half
  let stale = stale + (v(q0)[before] gt half) + (v(q1)[before] gt half) + (v(q2)[before] gt half)
  let stale = stale + (v(q3)[before] gt half) + (v(q4)[before] gt half) + (v(q5)[before] gt half)
  let stale = stale + (v(q6)[before] gt half)
  if stale gt 0
    let uncleared = uncleared + 1
  end
  if v(ready)[after] lt half
    let unready = unready + 1
  end

  let code[0] = v(q0)[after] gt half
  let code[1] = v(q1)[after] gt half
  let code[2] = v(q2)[after] gt half
  let code[3] = v(q3)[after] gt half
  let code[4] = v(q4)[after] gt half
  let code[5] = v(q5)[after] gt half
  let code[6] = v(q6)[after] gt half

  let k = 0
  while k lt 7
    if code[k]
      if found[k] eq 0
        if n eq 1
          let found[k] = -1
        else
          let trips[k] = (previous + depth) / 2
          let found[k] = 1
        end
      end
    else
      if found[k] ne 0
        let bubbles = bubbles + 1
      end
    end
    let k = k + 1
  end

  let c0 = code[0]
  let c1 = code[1]
  let c2 = code[2]
  let c3 = code[3]
  let c4 = code[4]
  let c5 = code[5]
  let c6 = code[6]
  echo "level $&depth mV q0..q6 $&c0$&c1$&c2$&c3$&c4$&c5$&c6"
  let n = n + 1
end

* figures
* the suffix is kept in a variable because $&k_mv would read as one name
set unit = _mv
let k = 0
while k lt 7
  let value = taps[k]
  echo "tap$&k$unit = $&value"
  let value = trips[k]
  if found[k] eq 1
    echo "trip$&k$unit = $&value"
  end
  if found[k] eq 0
    echo "q$&k never read high up to 120 mV, no trip point"
  end
  if found[k] eq -1
    echo "q$&k already read high 20 mV above VREF, no trip point"
  end
  let k = k + 1
end
echo "unready_levels = $&unready"
echo "uncleared_levels = $&uncleared"
echo "bubbles = $&bubbles"
.endc
.end
