* REF path delay match
.include ring_core/null_detector.spice
.subckt match_delay vdd vss vring vbn ref_c refd

* input stage
XM1 start_b ref_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; fast, its delay is copied in pulse_gen
XM2 start_b ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2x n
XM3 start vdd ref_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; always-on pass gate, same delay as M1 and M2
XM4 start vss ref_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; 2x n
XM5 clear start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; flop clear only, minimum
XM6 clear start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n
Cw1 start_b vss 2f  ; wire load estimate
Cw2 start vss 2f  ; wire load estimate
Cw3 clear vss 2f  ; wire load estimate

* edge shaper
* The nodes copy the ring at the falling crossing, node_a rising slowly from
* ground and node_b falling fast, meeting near 0.1 vring. node_b rests at vdd
* rather than vring so that the crossing comes earlier at ss_hot and later at
* ff_cold, which offsets the detector's own corner spread.
XM7 drive_a start_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; restores the rest level
XM8 drive_a start_b vring vring sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; well below R1, rise rate follows vring
XR1 drive_a node_a vss sky130_fd_pr__res_high_po w=0.35 l=7  ; about 8 kOhm, slow rise like ring2 under the pulse; 7 um keeps the REF path within 12 ps at ff_cold (6 um: 12.8) and the tt loop locked (8 um: unlocked)
XC1 node_a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  ; 4.5 fF, most of the load is the detector input
XM9 drive_b start vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; strong so R2 sets the fall
XM10 drive_b ref_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; restore, gated by ref_c so it is off before M9 turns on
XR2 drive_b node_b vss sky130_fd_pr__res_high_po w=0.35 l=1  ; 2.3 kOhm, fall time constant
XC2 node_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; 2 fF, keeps the fall fast against the detector input
Cw4 node_a vss 1f  ; wire load estimate
Cw5 node_b vss 1f  ; wire load estimate

* replica null detector
Xdetector vdd vss vbn node_a node_b null_copy null_detector

* null net load, as in the feedback path
Xdivider vdd vss null_copy divider_copy divider
XC3 null_copy vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  ; 10 fF, stands in for the null net wire
Cw6 divider_copy vss 5f  ; wire load estimate

* replica retime flop, cleared while ref_c is low
Xflop vdd vss null_copy vdd clear refd retime

* refd load, as on fb
XM11 vss refd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; stands in for the logic FB input
XM12 vdd refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stands in for the logic FB input
XC4 refd vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  ; 10 fF, the fb wire is that much longer than the refd wire

.ends match_delay
