.subckt gotsag_strongarm vin vss inp inn clk outp outn
* outp stays high when inp > inn, outn stays high when inn > inp

* tail and input pair
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: tail, slows the common-mode fall so the pair sees the input
XM1 drainp inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.2u: low overdrive, offset against kickback into the tap
XM2 drainn inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3u/0.2u: matches M1

* regeneration
XM3 outn outp drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: fast cross-coupled pair
XM4 outp outn drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: matches M3
XM5 outn outp vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: restores the winning side
XM6 outp outn vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u/0.15u: matches M5

* precharge while clk low
XM7 outn clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: resets in 0.2 ns
XM8 outp clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: matches M7
XM9 drainp clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: clears the input side too
XM10 drainn clk vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u/0.15u: matches M9
.ends gotsag_strongarm
