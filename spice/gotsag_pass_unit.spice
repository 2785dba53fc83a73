.subckt gotsag_pass_unit vin vss vout en
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 5.2u/0.15u: 0.206 mA at ss, 1.62 V, -20 C, VOUT 1.40 V
XMDN gate en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u: turns the pass gate on in about 60 ps against its 12 fF
XMDP gate en vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26u: same edge rate as the pull-down
.ends gotsag_pass_unit
