.subckt gotsag_replica vin vss vref nbias rail sense feedback

* replica finger, its drain held at VREF as a unit's is at VOUT 1.40 V
XMR sense rail vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: the fine finger of the pass array
XR sense vss vss sky130_fd_pr__res_high_po w=0.69 l=131 $ 0.69u/131u: about 62 kohm, VREF/R = 22.5 uA at tt
XAMP vin vss feedback vref nbias rail gotsag_rail_amp

* rail decoupling
* A PMOS to VIN, because an NMOS is still depleted with its gate near the 0.3 V that the rail takes at ss_cold.
XMC vin rail vin vin sky130_fd_pr__pfet_01v8 w=10 l=4 m=100 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10u/4u x 100: about 33 pF, 32 dump gates switching at once move the rail by 15 mV
cw_sense sense vss 10f $ estimated wire load

.ends gotsag_replica
