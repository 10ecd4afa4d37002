* injection-locked ring core
.include ring_core/stage.spice
.include ring_core/bank.spice
.include ring_core/null_detector.spice
.include ring_core/coupling_buffer.spice

.subckt ring_core vdd vss vring inj g0 g1 g2 g3 g4 g5 g6 vbn null cko

* ring
Xstage1 vring vss ring1 ring2 ring_stage
Xstage2 vring vss ring2 ring3 ring_stage
Xstage3 vring vss ring3 ring1 ring_stage

* injector across stage 1
XMinj ring2 inj ring1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; beta 1.07 with the 141 ps pulse at tt and 800 MHz, holding 284 ps early and 212 ps late (inject bench)

* band banks
Xbank1 ring1 vss g0 g1 g2 g3 g4 g5 g6 bank
Xbank2 ring2 vss g0 g1 g2 g3 g4 g5 g6 bank
Xbank3 ring3 vss g0 g1 g2 g3 g4 g5 g6 bank

* feedback edge at the injection null
* The detector fires where ring1 falls through ring2. The NMOS injector has its
* full gate drive at that low crossing and holds it at every corner, while the
* rising crossing near 0.8 vring slips away at ss_hot.
Xnull vdd vss vbn ring2 ring1 null null_detector

* output tap on the node the detector does not load
Xbuffer vdd vss ring3 cko coupling_buffer

* wire loads
Cw1 ring1 vss 4f  ; wire load estimate
Cw2 ring2 vss 4f  ; wire load estimate
Cw3 ring3 vss 4f  ; wire load estimate
.ends ring_core
