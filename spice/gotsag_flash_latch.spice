.subckt gotsag_flash_latch vin vss inp inn clk outp outn
* outp stays high when inp > inn, outn stays high when inn > inp, both high while clk is low

* integrating preamplifier
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: slow enough that the second stage regenerates while the drains still differ
XM1 fallp inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: 10 um2, near weak inversion for gain
XM2 falln inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: matches M1
XM3 fallp clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: precharge within 1 ns
XM4 falln clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: matches M3
XM5 tail clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: holds the tail at vin, so the pair is off between strobes

* kickback cancellation: a copy of the pair whose channel empties as the pair's fills, so neither the tap
* nor the shared sense line has to supply the pair's gate charge
XM20 mirror tail vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u/0.15u: mirror edge timed to the pair's draw at tt, 2u gave twice the kickback
XM21 mirror tail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: with M20
XM22 mirror inp mirror vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: the gate charge of M1
XM23 mirror inn mirror vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: the gate charge of M2

* second tail clock
XM6 clkb clk vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: second tail and four resets
XM7 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: second tail and four resets

* regenerative latch, both sides held low by the first stage's drains until they fall
XM8 top clkb vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.15u: second tail
XM9 decp decn top vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: small and fast, a larger pair regenerates too late
XM10 decn decp top vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: matches M9
XM11 decp decn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: small and fast
XM12 decn decp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: matches M11
XM13 decp fallp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.3u: releases decp as fallp falls, 4 mV offset sigma before the first stage's gain
XM14 decn falln vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.3u: matches M13
XM15 top clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42u/0.15u: empties the second tail between strobes

* outputs, high while clk is low as the hold logic expects
XM16 outp decn vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: four gates of the hold logic
XM17 outp decn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: four gates of the hold logic
XM18 outn decp vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5u/0.15u: matches M16
XM19 outn decp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75u/0.15u: matches M17
.ends gotsag_flash_latch
