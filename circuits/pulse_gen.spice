* REF injection pulse generator
.subckt pulse_gen vdd vss ref en inj ref_c

* input buffer
XM1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; light load on the 50 ohm REF line
XM2 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; 2x n for a mid-rail threshold
XM3 ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; drives the line, the pass gate and the start copy
XM4 ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2x n
Cw1 ref_d vss 2f  ; wire load estimate

* enable
XM5 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XM6 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* pulse start
* The pass gate holds the pulse back by about one gate delay, the same as the
* match_delay input stage that ref_c goes through, and doubles as the enable.
XM7 ref_late en ref_d vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1  ; sized for the match_delay input stage delay
XM8 ref_late en_b ref_d vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1  ; 2x n
XM9 ref_late en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; holds the AND off while en is low
Cw2 ref_late vss 2f  ; wire load estimate

* delay line
XR1 ref_d line_rc vss sky130_fd_pr__res_high_po w=0.35 l=4  ; RC sets most of the width, steadier over the corners than gates
XC1 line_rc vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9  ; 17 fF, 140 ps width at tt
XM10 late_b line_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; squares up the RC edge
XM11 late_b line_rc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2x n
Cw3 late_b vss 2f  ; wire load estimate

* pulse AND
XM12 pulse_b ref_late and1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; REF input on top for the fastest leading edge
XM13 and1 late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; same as M12
XM14 pulse_b ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; single pull-up
XM15 pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; same as M14, ends the pulse
XM16 inj pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; full-height pulse on the injector gate and wire
XM17 inj pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2x n
Cw4 inj vss 5f  ; wire load estimate

* pulse start copy for the REF path
* ref_c marks the pulse start, not its centre. The match_delay shaper takes
* about half the pulse width to reach its crossing, which supplies the rest.
XM18 start_b ref_d rep1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; M12 doubled, ref_c carries twice the inj load
XM19 rep1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; M13 doubled
XM20 start_b ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; M14 doubled
XM21 start_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; M15 doubled, held off
XM22 ref_c start_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; M16 doubled
XM23 ref_c start_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; 2x n
XM24 vss ref_c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; dummy injector gate, same size as the ring injector

.ends pulse_gen
