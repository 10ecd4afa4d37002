* pfd: tri-state phase-frequency detector on transistor reset flops
.subckt pfd vdd vss refd fb up upb dn dnb

* reference flop
XMU1 pre_u rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; stacked precharge, 1.5x for the series pair
XMU2 x_u refd pre_u vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; stacked precharge, 1.5x for the series pair
XMU3 x_u rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; reset pull-down sets the overlap tail
XMU4 y_u x_u vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; restores y on reset
XMU5 y_u refd ev_u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; evaluate stack
XMU6 ev_u x_u vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; evaluate stack
XMU7n q_u y_u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; flop output, 2:1 p/n
XMU7p q_u y_u vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; flop output, 2:1 p/n

* up and upb, skew-matched
XMU8n qb_u q_u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; matches the pass gate delay
XMU8p qb_u q_u vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; matches the pass gate delay
XMU9n up qb_u vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; drives the pump gate logic
XMU9p up qb_u vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; drives the pump gate logic
XMU10 q_u vdd qt_u vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; always-on pass gate, one inverter delay
XMU11 q_u vss qt_u vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; always-on pass gate, one inverter delay
XMU12n upb qt_u vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; drives the pump gate logic
XMU12p upb qt_u vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; drives the pump gate logic

* feedback flop
XMD1 pre_d rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; stacked precharge, 1.5x for the series pair
XMD2 x_d fb pre_d vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; stacked precharge, 1.5x for the series pair
XMD3 x_d rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; reset pull-down sets the overlap tail
XMD4 y_d x_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; restores y on reset
XMD5 y_d fb ev_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; evaluate stack
XMD6 ev_d x_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; evaluate stack
XMD7n q_d y_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; flop output, 2:1 p/n
XMD7p q_d y_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; flop output, 2:1 p/n

* dn and dnb, skew-matched
XMD8n qb_d q_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; matches the pass gate delay
XMD8p qb_d q_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; matches the pass gate delay
XMD9n dn qb_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; drives the pump gate logic
XMD9p dn qb_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; drives the pump gate logic
XMD10 q_d vdd qt_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; always-on pass gate, one inverter delay
XMD11 q_d vss qt_d vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; always-on pass gate, one inverter delay
XMD12n dnb qt_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; drives the pump gate logic
XMD12p dnb qt_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  ; drives the pump gate logic

* reset AND
XMR1na rstb0 q_u mr1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small, on the reset path only
XMR1nb mr1_mid q_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small, on the reset path only
XMR1pa rstb0 q_u vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small, on the reset path only
XMR1pb rstb0 q_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small, on the reset path only
XMR2n rst rstb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; drives four reset gates
XMR2p rst rstb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; drives four reset gates

* wire loads
Cwyu y_u vss 1f  ; wire load estimate
Cwyd y_d vss 1f  ; wire load estimate
Cwqu q_u vss 1f  ; wire load estimate
Cwqd q_d vss 1f  ; wire load estimate
Cwxu x_u vss 1f  ; wire load estimate
Cwxd x_d vss 1f  ; wire load estimate
Cwrst rst vss 4f  ; wire load estimate
Cwup up vss 6f  ; wire load estimate
Cwupb upb vss 6f  ; wire load estimate
Cwdn dn vss 6f  ; wire load estimate
Cwdnb dnb vss 6f  ; wire load estimate

.ends pfd
