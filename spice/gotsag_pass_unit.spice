.subckt gotsag_pass_unit vin vss vout rail en
XMP0 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: one of eight fingers of the fine device, 22.5 uA each at VOUT 1.40 V
XMP1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP2 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP3 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP4 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP5 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP6 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMP7 vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: finger, same as xmp0
XMDN gate en rail vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ lvt 1.68u: the gate reaches the rail in 0.25 ns though the source sits up to 1.1 V above the body
XMDP gate en vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26u: kept from the plain inverter, since turn-off is not on the dump path
.ends gotsag_pass_unit
