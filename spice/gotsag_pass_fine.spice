.subckt gotsag_pass_fine vin vss vout rail en
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: one finger of the coarse unit, so exactly one eighth of it
XMDN gate en rail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lvt like the coarse driver: the gate load is only 2 fF
XMDP gate en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the gate load is only 2 fF
.ends gotsag_pass_fine
