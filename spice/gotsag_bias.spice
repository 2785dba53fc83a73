.subckt gotsag_bias vin vss nbias pbias iovs

* beta multiplier
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: the nbias unit, 10 uA
XMN2A pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit, with xmn2b 2x the width of xmn1
XMN2B pbias nbias rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/2u: unit, second half of xmn2
XR1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=181 $ 0.69u/181u: 86 kohm sets 10 uA in xmn1 at tt
XMP1 pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: the pbias unit, 2 uA near weak inversion for a low vdsat
XMP2A nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: unit, five of them feed 10 uA into xmn1
XMP2B nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: unit
XMP2C nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: unit
XMP2D nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: unit
XMP2E nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: unit

* ovs feed
XMP3A iovs pbias vin vin sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 8.2u/1u: unit widened 2.5 % for its 0.4 V vsd, five give 10 uA
XMP3B iovs pbias vin vin sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 8.2u/1u: as xmp3a
XMP3C iovs pbias vin vin sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 8.2u/1u: as xmp3a
XMP3D iovs pbias vin vin sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 8.2u/1u: as xmp3a
XMP3E iovs pbias vin vin sky130_fd_pr__pfet_01v8 w=8.2 l=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 8.2u/1u: as xmp3a

* start-up
XMS1A kick nbias pull vin sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/20u: weak pull-up, nearly off once nbias is up
XMS1B pull nbias vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/20u: second half of the pull-up
XMS2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/1u: outpulls xms1 by 100x once nbias is up
XMS3 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.5u: injects current while kick is high, off with kick at 0

.ends gotsag_bias
