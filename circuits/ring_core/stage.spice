* ring inverter stage
.subckt ring_stage vring vss in out
XMp out in vring vring sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1  ; lvt minimum length, its threshold rises with length
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1  ; 0.5 um for flicker noise, and a lower threshold than at 0.15 um
.ends ring_stage
