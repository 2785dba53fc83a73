.include gotsag_rail_amp.spice
.include gotsag_replica.spice

.subckt gotsag_bias vin vss vref nbias pbias iovs rail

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
* The feed is a vgs over res_high_po, not a copy of the beta-multiplier current, because that current times a poly
* resistor moves by -23 % to +36 % over the corners while a vgs over poly stays within 2 %.
XMP3 vgsd pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u/1u: pbias unit, 2 uA into xmn3
XMN3 vgsd vgsg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/1u: near weak inversion, its vgs sets the feed
XMN4 vgsp vgsd vgsg vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/1u: carries the resistor current and holds vgsg at the vgs of xmn3
XR2 vgsg vss vss sky130_fd_pr__res_high_po w=0.69 l=250 $ 0.69u/250u: about 118 kohm, 5 uA at tt, sets the 25 mV tap with two xmp5 units
XMP4 vgsp vgsp vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16u/2u: lvt in weak inversion, so xmp5 stays saturated with 0.2 V across it at VIN 1.62 V
XMP5A iovs vgsp vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16u/2u: unit, two give the 10 uA feed
XMP5B iovs vgsp vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16u/2u: unit

* start-up
XMS1A kick nbias pull vin sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/5u: pull-up, with xms1b 1u/10u, keeps kick above half of VIN until nbias reaches 0.56 to 0.65 V
XMS1B pull nbias vin vin sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/5u: second half of the pull-up
XMS2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/4u: outpulls xms1 only near the running nbias (0.84 to 0.90 V), not at the 0.5 V that the ramp of VIN leaves
XMS3 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.5u: injects current while kick is high, off with kick at 0

* low rail of the pass drivers
XREPLICA vin vss vref nbias rail sense sense gotsag_replica

.ends gotsag_bias
