.subckt gotsag_load out vss on step ibase=0.5m istep=3m

* steady part, switched at its gate
ibaseref vss gbaseref {ibase/20}
xmbaseref gbaseref gbaseref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:20 mirror reference
bbase gbase vss v=v(gbaseref,vss)*v(on,vss)
xmbase out gbase vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 x the reference: the steady load

* step part, switched at its gate
istepref vss gstepref {istep/20}
xmstepref gstepref gstepref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:20 mirror reference
bstep gstep vss v=v(gstepref,vss)*v(step,vss)
xmstep out gstep vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 x the reference: the load step
.ends gotsag_load
