.subckt gotsag_comparator vin vss inp inn nbias out

* input pair and mirror load
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8u/0.35u: weak inversion at 20 uA, 6 mV trip sigma at ss_cold; 6u saved 0.08 ns for 2.5 mV more sigma
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8u/0.35u: matches xm1
XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.35u: shortest lvt, so the mirror pole stays near 0.1 ns; 0.8 um long added 0.25 ns of delay
XM4 first mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.35u: matches xm3
XM5A tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit, four give the 40 uA tail
XM5B tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit
XM5C tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit
XM5D tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: nbias unit

* second stage
XM7 second first vin vin sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.35u: as long as xm4, width set so the trip sits within 1 mV of its tap at tt
XM8 second nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.35u: about 10 uA, short so second follows first within 0.4 ns; the trip stays within 3 mV of its tap over the corners

* output inverters
XM9 buffer second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt: trips lower than a plain nfet, so second has less to rise, 0.04 ns less delay
XM10 buffer second vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on second
XM11 out buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: pulls out down only on the release
XM12 out buffer vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u/0.15u: out rises in 0.12 to 0.17 ns into a buf_1, the strobe gates and 10 fF

* wire loads
cw_first first vss 0.5f $ estimated wire load
cw_mirror mirror vss 0.5f $ estimated wire load
cw_second second vss 0.5f $ estimated wire load
cw_buffer buffer vss 0.3f $ estimated wire load

.ends gotsag_comparator
