* loop_filter: series R-C1 with shunt C2 on vctrl
.subckt loop_filter vctrl vss

* zero resistor
XR1 vctrl vz vss sky130_fd_pr__res_high_po w=1.41 l=42  ; 10 kOhm at 325 Ohm/sq

* C1, 28 x 1.79 pF
xc1_1 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_2 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_3 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_4 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_5 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_6 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_7 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_8 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_9 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_10 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_11 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_12 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_13 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_14 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_15 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_16 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_17 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_18 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_19 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_20 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_21 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_22 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_23 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_24 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_25 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_26 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_27 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um
xc1_28 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5  ; 50 pF in units under 30 um

* C2, 2 x 1.25 pF
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7  ; C1/20
xc2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7  ; C1/20

* wire loads
Cwvz vz vss 10f  ; wire load estimate

.ends loop_filter
