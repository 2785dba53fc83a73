.subckt gotsag_pass_fine vin vss vout en
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.65u/0.15u: one eighth of the 5.2u coarse unit
XMDN gate en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the gate load is only 2 fF
XMDP gate en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the gate load is only 2 fF
.ends gotsag_pass_fine
