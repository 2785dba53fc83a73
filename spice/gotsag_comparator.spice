.subckt gotsag_comparator vin vss inp inn nbias out

* input pair and mirror load
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/0.5u: small drain on the first-stage node for speed, about 6 mV threshold sigma at ss_cold
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/0.5u: matches xm1
XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2u/0.5u: lvt keeps xm2 out of triode at 1.62 V, -20 C
XM4 first mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2u/0.5u: matches xm3, small for a light first-stage node
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 5.2u/2u: 26 uA tail, 2.6 nbias units

* second stage
XM7 second first vin vin sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7u/0.5u: 3x the xm8 current at balance, trips a few mV early for speed
XM8 second nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/2u: 2.5 uA pull-down, flows only while out is high

* output inverters
XM9 buffer second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: light load on the second stage
XM10 buffer second vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x xm9 for a centred threshold
XM11 out buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fanout 2 from xm9, drives about 10 fF
XM12 out buffer vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x xm11, fast rising out

.ends gotsag_comparator
