* null detector
.subckt null_detector vdd vss vbn inp inn out

* bias
XMb1 pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; unit sink, 10 uA
XMb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; unit source diode
XMt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1  ; 160 uA tail

* input pair
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt, fast at the 0.1 vring crossing
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; matched to XM1

* diode loads
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; standard threshold keeps the diode idle below the trip
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; matched to XM3

* cross-coupled sinks
XM5 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1  ; 0.75 of the diode pulls the idle side off without latching
XM6 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1  ; same as XM5

* gain inverter
XM7 comp d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; low threshold trips early in the d2 swing
XM8 comp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; standard threshold, nearly off at the top of the d2 swing

* output inverters
XM9 out comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; drives the divider clock net
XM10 out comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2x n for a mid-rail threshold
.ends null_detector
