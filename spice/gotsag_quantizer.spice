.subckt gotsag_quantizer vin vss vref vout vovs vuds nbias pbias uds clk qclr q0 q1 q2 q3 q4 q5 q6 ready err
.include gotsag_strongarm.spice

* ladder, 2.5k to vuds
XR0 vref vuds vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 2.5k is one unit beside five in series
XR1 vref upper1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR5 upper4 vuds vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it

* flash taps, 600 ohm steps
XR6 vuds tap0 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR7 vuds tap0 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR8 vuds tap0 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR9 vuds tap0 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR10 vuds tap0 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR11 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR12 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR13 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR14 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR15 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR16 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR17 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR18 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR19 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR20 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR21 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR22 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR23 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR24 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR25 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR26 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR27 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR28 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR29 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR30 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR31 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR32 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR33 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR34 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR35 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR36 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR37 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR38 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR39 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm
XR40 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ five units in parallel make 600 ohm

* lower leg to vss
XR41 tap6 lower1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR42 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR43 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR44 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR45 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR46 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR47 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR48 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR49 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR50 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR51 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR52 lower11 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR53 lower12 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR54 lower13 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR55 lower14 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR56 lower15 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR57 lower16 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR58 lower17 lower18 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR59 lower18 lower19 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR60 lower19 lower20 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR61 lower20 lower21 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR62 lower21 lower22 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR63 lower22 lower23 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR64 lower23 lower24 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR65 lower24 lower25 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR66 lower25 lower26 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR67 lower26 lower27 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR68 lower27 lower28 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR69 lower28 lower29 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR70 lower29 lower30 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR71 lower30 lower31 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR72 lower31 lower32 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR73 lower32 lower33 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR74 lower33 lower34 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR75 lower34 lower35 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR76 lower35 lower36 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR77 lower36 lower37 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR78 lower37 lower38 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR79 lower38 lower39 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR80 lower39 lower40 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR81 lower40 lower41 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR82 lower41 lower42 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR83 lower42 lower43 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR84 lower43 lower44 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR85 lower44 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ last 1.5k, two units in parallel
XR86 lower44 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 139.6k in all, taps within 0.2 mV

* ovs resistor
XR87 vovs vref vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 2.5k as in the top ladder leg
XR88 vovs over1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR89 over1 over2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR90 over2 over3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR91 over3 over4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it
XR92 over4 vref vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ 3k unit, every ladder leg is built from it

* tap decoupling
XC0 vuds vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC1 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC2 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC3 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC4 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC5 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC6 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC7 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: strobe kickback under 1 mV
XC8 vovs vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 50u x 50u, 5 pF: holds vovs against detector kickback

* strobe delay
XM0 ramp uds vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: recharges the ramp in 0.1 ns
XM1 ramp uds sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: switch well below the sink
XM2 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit of the bias reference, four give 40 uA
XM3 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit of the bias reference, four give 40 uA
XM4 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit of the bias reference, four give 40 uA
XM5 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit of the bias reference, four give 40 uA
XC9 ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ 4.7u x 4.7u, 44 fF: 0.94 ns at tt, 1.2 ns at ss_cold, 40 uA
XM6 late ramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: trip near half VIN
XM7 late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: trip near half VIN

* edge pulse
XM8 pulse1 late vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM9 pulse1 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM10 pulse2 pulse1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM11 pulse2 pulse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM12 pulse3 pulse2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM13 pulse3 pulse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.5u: slow stage, sets the pulse width
XM14 qclrb qclr vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: plain inverter
XM15 qclrb qclr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: plain inverter
XM16 setb late vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand3 pull-up
XM17 setb pulse3 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand3 pull-up
XM18 setb qclrb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand3 pull-up
XM19 setb late setn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: three in series
XM20 setn1 pulse3 setn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: three in series
XM21 setn2 qclrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: three in series

* strobe latch, reset dominant
XM22 held setb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nand2
XM23 held heldb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nand2
XM24 held setb heldn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nand2
XM25 heldn heldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nand2
XM26 heldb qclrb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: drives the strobe buffer
XM27 heldb held vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: drives the strobe buffer
XM28 heldb qclrb heldn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: drives the strobe buffer
XM29 heldn2 held vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: drives the strobe buffer
XM30 strobe heldb vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6u/0.15u: seven latch tails and the ready gates
XM31 strobe heldb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.15u: seven latch tails and the ready gates
XM32 clear strobe vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: seven hold latches
XM33 clear strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: seven hold latches

* flash latch 0
XA0 vin vss tap0 vout strobe latchp0 latchn0 gotsag_strongarm $ tap on inp, so q0 is high when vout is below tap0
XM34 invp0 latchp0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM35 invp0 latchp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM36 invn0 latchn0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM37 invn0 latchn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM38 holdp0 invp0 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM39 holdm0 holdb0 holdp0 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM40 hold0 clear holdm0 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM41 hold0 invp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM42 hold0 holdb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM43 hold0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM44 holdbp0 invn0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM45 holdb0 hold0 holdbp0 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM46 holdb0 invn0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM47 holdb0 hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM48 q0 holdb0 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM49 q0 holdb0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM50 norp0 latchp0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM51 both0 latchn0 norp0 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM52 both0 latchp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM53 both0 latchn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM54 xorp0 latchp0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM55 xorp0 latchn0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM56 differ0 both0 xorp0 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM57 differ0 latchp0 xorn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM58 xorn0 latchn0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM59 differ0 both0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 1
XA1 vin vss tap1 vout strobe latchp1 latchn1 gotsag_strongarm $ tap on inp, so q1 is high when vout is below tap1
XM60 invp1 latchp1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM61 invp1 latchp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM62 invn1 latchn1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM63 invn1 latchn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM64 holdp1 invp1 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM65 holdm1 holdb1 holdp1 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM66 hold1 clear holdm1 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM67 hold1 invp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM68 hold1 holdb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM69 hold1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM70 holdbp1 invn1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM71 holdb1 hold1 holdbp1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM72 holdb1 invn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM73 holdb1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM74 q1 holdb1 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM75 q1 holdb1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM76 norp1 latchp1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM77 both1 latchn1 norp1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM78 both1 latchp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM79 both1 latchn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM80 xorp1 latchp1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM81 xorp1 latchn1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM82 differ1 both1 xorp1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM83 differ1 latchp1 xorn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM84 xorn1 latchn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM85 differ1 both1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 2
XA2 vin vss tap2 vout strobe latchp2 latchn2 gotsag_strongarm $ tap on inp, so q2 is high when vout is below tap2
XM86 invp2 latchp2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM87 invp2 latchp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM88 invn2 latchn2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM89 invn2 latchn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM90 holdp2 invp2 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM91 holdm2 holdb2 holdp2 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM92 hold2 clear holdm2 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM93 hold2 invp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM94 hold2 holdb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM95 hold2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM96 holdbp2 invn2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM97 holdb2 hold2 holdbp2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM98 holdb2 invn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM99 holdb2 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM100 q2 holdb2 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM101 q2 holdb2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM102 norp2 latchp2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM103 both2 latchn2 norp2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM104 both2 latchp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM105 both2 latchn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM106 xorp2 latchp2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM107 xorp2 latchn2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM108 differ2 both2 xorp2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM109 differ2 latchp2 xorn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM110 xorn2 latchn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM111 differ2 both2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 3
XA3 vin vss tap3 vout strobe latchp3 latchn3 gotsag_strongarm $ tap on inp, so q3 is high when vout is below tap3
XM112 invp3 latchp3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM113 invp3 latchp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM114 invn3 latchn3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM115 invn3 latchn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM116 holdp3 invp3 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM117 holdm3 holdb3 holdp3 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM118 hold3 clear holdm3 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM119 hold3 invp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM120 hold3 holdb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM121 hold3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM122 holdbp3 invn3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM123 holdb3 hold3 holdbp3 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM124 holdb3 invn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM125 holdb3 hold3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM126 q3 holdb3 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM127 q3 holdb3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM128 norp3 latchp3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM129 both3 latchn3 norp3 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM130 both3 latchp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM131 both3 latchn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM132 xorp3 latchp3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM133 xorp3 latchn3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM134 differ3 both3 xorp3 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM135 differ3 latchp3 xorn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM136 xorn3 latchn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM137 differ3 both3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 4
XA4 vin vss tap4 vout strobe latchp4 latchn4 gotsag_strongarm $ tap on inp, so q4 is high when vout is below tap4
XM138 invp4 latchp4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM139 invp4 latchp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM140 invn4 latchn4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM141 invn4 latchn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM142 holdp4 invp4 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM143 holdm4 holdb4 holdp4 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM144 hold4 clear holdm4 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM145 hold4 invp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM146 hold4 holdb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM147 hold4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM148 holdbp4 invn4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM149 holdb4 hold4 holdbp4 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM150 holdb4 invn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM151 holdb4 hold4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM152 q4 holdb4 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM153 q4 holdb4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM154 norp4 latchp4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM155 both4 latchn4 norp4 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM156 both4 latchp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM157 both4 latchn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM158 xorp4 latchp4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM159 xorp4 latchn4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM160 differ4 both4 xorp4 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM161 differ4 latchp4 xorn4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM162 xorn4 latchn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM163 differ4 both4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 5
XA5 vin vss tap5 vout strobe latchp5 latchn5 gotsag_strongarm $ tap on inp, so q5 is high when vout is below tap5
XM164 invp5 latchp5 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM165 invp5 latchp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM166 invn5 latchn5 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM167 invn5 latchn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM168 holdp5 invp5 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM169 holdm5 holdb5 holdp5 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM170 hold5 clear holdm5 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM171 hold5 invp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM172 hold5 holdb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM173 hold5 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM174 holdbp5 invn5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM175 holdb5 hold5 holdbp5 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM176 holdb5 invn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM177 holdb5 hold5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM178 q5 holdb5 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM179 q5 holdb5 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM180 norp5 latchp5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM181 both5 latchn5 norp5 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM182 both5 latchp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM183 both5 latchn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM184 xorp5 latchp5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM185 xorp5 latchn5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM186 differ5 both5 xorp5 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM187 differ5 latchp5 xorn5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM188 xorn5 latchn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM189 differ5 both5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* flash latch 6
XA6 vin vss tap6 vout strobe latchp6 latchn6 gotsag_strongarm $ tap on inp, so q6 is high when vout is below tap6
XM190 invp6 latchp6 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM191 invp6 latchp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM192 invn6 latchn6 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM193 invn6 latchn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM194 holdp6 invp6 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM195 holdm6 holdb6 holdp6 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM196 hold6 clear holdm6 vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: nor3 pull-up
XM197 hold6 invp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM198 hold6 holdb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor3
XM199 hold6 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: clears while the strobe is low
XM200 holdbp6 invn6 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM201 holdb6 hold6 holdbp6 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM202 holdb6 invn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: fast fall on a decision
XM203 holdb6 hold6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM204 q6 holdb6 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF in 40 ps
XM205 q6 holdb6 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF in 40 ps
XM206 norp6 latchp6 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2, only sees both low
XM207 both6 latchn6 norp6 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2
XM208 both6 latchp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM209 both6 latchn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM210 xorp6 latchp6 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM211 xorp6 latchn6 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21, fast rise on a decision
XM212 differ6 both6 xorp6 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: aoi21
XM213 differ6 latchp6 xorn6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM214 xorn6 latchn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: aoi21
XM215 differ6 both6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: aoi21

* ready
XM216 partb0 differ0 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM217 partb0 differ1 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM218 partb0 differ2 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM219 partb0 differ3 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM220 partb0 differ0 part0n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM221 part0n1 differ1 part0n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM222 part0n2 differ2 part0n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM223 part0n3 differ3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM224 partb1 differ4 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM225 partb1 differ5 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM226 partb1 differ6 vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM227 partb1 strobe vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: nand4 pull-up
XM228 partb1 differ4 part1n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM229 part1n1 differ5 part1n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM230 part1n2 differ6 part1n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM231 part1n3 strobe vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four in series
XM232 readyp partb0 vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.15u: nor2 drives 10 fF
XM233 ready partb1 readyp vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.15u: nor2 drives 10 fF
XM234 ready partb0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: nor2 drives 10 fF
XM235 ready partb1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: nor2 drives 10 fF

* error latch on the falling clk edge
XM236 clkb clk vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: one latch tail and precharge
XM237 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: one latch tail and precharge
XA7 vin vss vref vout clkb errp errn gotsag_strongarm $ vref on inp, so err is high when vout is below vref
XM238 errinvp errp vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM239 errinvp errp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM240 errinvn errn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: same load on both latch outputs
XM241 errinvn errn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: same load on both latch outputs
XM242 errholdp errinvp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM243 errset errsetb errholdp vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM244 errset errinvp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM245 errset errsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM246 errholdn errinvn vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: nor2 pull-up
XM247 errsetb errset errholdn vin sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1.1u/0.15u: slight skew gives a defined start state
XM248 errsetb errinvn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM249 errsetb errset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: nor2
XM250 err errsetb vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: drives 10 fF
XM251 err errsetb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: drives 10 fF
.ends gotsag_quantizer
