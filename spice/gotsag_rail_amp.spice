.subckt gotsag_rail_amp vin vss inp inn nbias out

* input pair and diode loads
XM1 left inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/1u: weak inversion at 1.2 uA for gm, 4 um2 for a few mV of offset
XM2 right inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/1u: matches xm1
XM3 left left vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: lvt, so the pair keeps 0.25 V across it with inputs at 1.40 V and VIN 1.62 V
XM4 right right vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: matches xm3
XM9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/2u: a quarter of the nbias unit, 2.5 uA tail

* push-pull output
XM5A out right vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: one of four copies of xm4, 4x the pair current raises the loop bandwidth 4x
XM5B out right vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: copy of xm4
XM5C out right vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: copy of xm4
XM5D out right vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: copy of xm4
XM7 down left vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/1u: copies xm3
XM8 down down vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: long for the output resistance of xm6
XM6A out down vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: one of four copies of xm8, pulls the rail down
XM6B out down vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: copy of xm8
XM6C out down vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: copy of xm8
XM6D out down vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: copy of xm8

.ends gotsag_rail_amp
