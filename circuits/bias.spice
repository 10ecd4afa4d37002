* bias: beta multiplier reference with start-up and enable

.subckt bias vdd vss en vbn vbp

* enable inverter
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; minimum logic
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; 2x for equal edges

* core n side
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; same as the unit mirror
XM2a vbp vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; four units give K=4
XM2b vbp vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; four units give K=4
XM2c vbp vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; four units give K=4
XM2d vbp vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; four units give K=4

* beta resistor
XR1a source middle vss sky130_fd_pr__res_high_po w=1.41 l=18.3  ; sets 10 uA, wide for matching
XR1b middle vss vss sky130_fd_pr__res_high_po w=1.41 l=18.3  ; second half of the same value

* core p side
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; same as the unit mirror
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; same as the unit mirror

* start-up
XMS1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1  ; long, under 1 uA pull-up
XMS2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; unit, beats the pull-up once running
XMS3 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; tens of uA kick into the core

* disable clamps
XMD1 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; minimum, off in normal use
XMD2 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  ; minimum
XMD3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small, off in normal use

* supply-referenced filter caps
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF against coupling from the mirror drains
XC2 vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF, keeps vbp riding on vdd

Cwvbn vbn vss 5f  ; wire load estimate
Cwvbp vbp vss 5f  ; wire load estimate
Cwsource source vss 2f  ; wire load estimate
Cwkick kick vss 2f  ; wire load estimate
Cwenb enb vss 2f  ; wire load estimate

.ends bias
