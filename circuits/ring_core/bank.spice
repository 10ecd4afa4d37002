* graded bank for one ring node
.subckt bank node vss g0 g1 g2 g3 g4 g5 g6

* units, each a MIM over an NMOS switch to vss
XC0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  ; 11.0 fF for band step 1
XM0 plate0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  ; 12.0 fF for band step 2
XM1 plate1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4  ; 13.0 fF for band step 3
XM2 plate2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  ; 14.0 fF for band step 4
XM3 plate3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  ; 15.1 fF for band step 5
XM4 plate4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC5 node plate5 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  ; 16.2 fF for band step 6
XM5 plate5 g5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
XC6 node plate6 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8  ; 17.4 fF for band step 7
XM6 plate6 g6 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1  ; on resistance under a tenth of the unit reactance at 1 GHz
.ends bank
