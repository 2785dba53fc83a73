.subckt gotsag_comparator vin vss inp inn nbias out

* input pair and mirror load
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 16u/0.5u: 8 um2 for about 2 mV threshold sigma, weak inversion for gm, four fingers share the drains on first
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 16u/0.5u: matches xm1
XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=0.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6u/0.8u: about 1.2 mV of input offset sigma, mirror pole near 0.15 ns, vsg 0.82 V keeps the pair saturated at 1.62 V, -20 C
XM4 first mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=0.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6u/0.8u: matches xm3
XM5A tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit, four give a 40 uA tail
XM5B tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit
XM5C tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit
XM5D tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit

* first-node clamp
XM6 vin mirror shift vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.5u: follower, shift sits one vgs below mirror at every corner and supply
XM13 shift nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/4u: about 1 uA for the follower
XM14 first shift mirror vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/1u: no current at balance, caps the idle rise of first to 0.1 to 0.25 V

* second stage
XM7 second first vin vin sky130_fd_pr__pfet_01v8_lvt w=2.82 l=0.8 ad=0.8178 as=0.8178 pd=6.22 ps=6.22 $ 2.82u/0.8u: half of xm4 less 6 % for its larger vsd, so it matches xm8 at balance
XM8 second nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit, 10 uA pull-down, flows only while out is high

* output inverters
XM9 buffer second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: 2x xm10, trips below half VIN so second has less to rise
XM10 buffer second vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on the second stage
XM11 out buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u/0.15u: drives a buf_1, 10 fF of wire and the strobe gates
XM12 out buffer vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x xm11, out rises in 0.12 to 0.17 ns into its load

.ends gotsag_comparator
