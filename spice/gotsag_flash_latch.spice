.subckt gotsag_flash_latch vin vss inp inn clk outp outn
* outp stays high when inp > inn, outn stays high when inn > inp, both high while clk is low

* input sampling
* The switches open as clk rises and the tail starts two gate delays later, so the pair draws its gate charge
* from the hold capacitors, equally on both sides, and not from the tap or the shared sense line.
XM20 heldp clk inp vin sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10u/0.15u: 250 ohm, tracks vout within 50 ps
XM21 heldn clk inn vin sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10u/0.15u: matches M20
XC0 heldp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 7u x 7u, 0.1 pF: holds the tap while the pair turns on
XC1 heldn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 7u x 7u, 0.1 pF: matches C0

* integrating preamplifier
XM0 tail late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: slow enough that the second stage regenerates while the drains still differ
XM1 fallp heldp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: 10 um2, near weak inversion for gain
XM2 falln heldn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20u/0.5u: matches M1
XM3 fallp clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: precharge within 1 ns
XM4 falln clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: matches M3
XM5 tail clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: holds the tail at vin, so the pair is off between strobes

* second tail and first tail clocks
XM6 clkb clk vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: second tail and four resets
XM7 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: second tail and four resets
XM22 late clkb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u/0.15u: first tail after the switches open
XM23 late clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: first tail after the switches open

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
