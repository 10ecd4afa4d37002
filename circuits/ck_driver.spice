* clock driver
.subckt ck_driver vdd vss cki ck ckb

* input inverter
XM1 a cki vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; wide enough to keep its duty mismatch small
XM2 a cki vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1  ; ratio trimmed for 50% duty across corners

* true path inverter
XM3 bt a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; same drive as the pass gate path
XM4 bt a vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 nf=1  ; threshold near vdd/2

* complement path pass gate
XM5 a vdd bc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; always on, delay of one inverter
XM6 a vss bc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; always on, delay of one inverter

* cross-coupled alignment
XM7 bc bt vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1  ; weak, pulls the crossings together
XM8 bc bt vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1  ; weak, pulls the crossings together
XM9 bt bc vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1  ; weak, pulls the crossings together
XM10 bt bc vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1  ; weak, pulls the crossings together

* true output chain
XM11 ct bt vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1  ; fanout of three into the output stage
XM12 ct bt vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1  ; fanout of three into the output stage
XM13 ck ct vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; 100 fF in under 100 ps at tt
XM14 ck ct vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; rise matched to fall

* complement output chain
XM15 cc bc vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1  ; copy of the true chain
XM16 cc bc vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1  ; copy of the true chain
XM17 ckb cc vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; copy of the true chain
XM18 ckb cc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; copy of the true chain

* wire loads
Cw1 cki vss 5f  ; wire load estimate
Cw2 a vss 2f  ; wire load estimate
Cw3 bt vss 2f  ; wire load estimate
Cw4 bc vss 2f  ; wire load estimate
Cw5 ct vss 2f  ; wire load estimate
Cw6 cc vss 2f  ; wire load estimate
Cw7 ck vss 10f  ; wire load estimate
Cw8 ckb vss 10f  ; wire load estimate
.ends ck_driver
