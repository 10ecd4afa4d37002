* coupling buffer
.subckt coupling_buffer vdd vss in out

* coupling
XC1 in x sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 100 fF against about 12 fF at x keeps most of the ring swing

* self-biased inverter
XM1 out x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small input load on the ring
XM2 out x vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1  ; threshold near vdd/2

* feedback resistor
XR1 out r1 vss sky130_fd_pr__res_high_po w=0.35 l=50  ; 200 kOhm in four segments puts the corner near 65 MHz
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=50  ; same segment as XR1
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=50  ; same segment as XR1
XR4 r3 x vss sky130_fd_pr__res_high_po w=0.35 l=50  ; same segment as XR1
.ends coupling_buffer
