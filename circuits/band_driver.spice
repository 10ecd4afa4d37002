* band gate drivers
.subckt gate_driver vdd vss fast fastb b g slowp slown presetup presetdown

* input inverter
XM1 bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum, logic input
XM2 bn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* fast mode rail drivers
XM3 up1 bn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; rail to rail on the ramp MIM in under 0.1 us
XM4 g fastb up1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; same as XM3
XM5 g fast dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; matched to XM4
XM6 dn1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; same as XM5

* glide up: preset follower and slow source
XM7 upsupply bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch, carries nanoamps
XM8 g presetup upsupply vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; tenth of the preset replica, stops below the switch threshold
XM9 upslow slowp upsupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; slow mirror, about 4 nA at tt with XM10
XM10 g slowp upslow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; second half of the slow source, two 7.5 um devices avoid the long-channel bin that fails at ss and 125 C

* glide down: preset diode and slow sink
XM11 dnsupply bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch, carries nanoamps
XM12 g g stop vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; tenth of the preset replica, stops above the conduction window
XM13 g slown dnsupply vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; slow mirror, about 3.5 nA at tt
XM14 stop bn presetdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch for the preset diode

* ramp capacitor
XC1 g vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; with XC2 2.5 pF, sets the glide ramp with the slow current
XC2 g vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; same as XC1

* wire loads
Cw1 bn vss 1f  ; wire load estimate
Cw2 upsupply vss 1f  ; wire load estimate
Cw3 dnsupply vss 1f  ; wire load estimate
Cw4 stop vss 1f  ; wire load estimate
Cw5 upslow vss 1f  ; wire load estimate
.ends gate_driver

.subckt band_driver vdd vss vbn fast b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6

* mode inverter
XM1 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum, static most of the time
XM2 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* reference mirrors
XM3 pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; unit sink, 10 uA
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; unit source diode

* slow current bias
XM5 slowp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; about 1/36 of the unit
XM6 slowp slowp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1  ; diode, sets the slow source ratio
XM7 slown slowp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 nf=1  ; feeds the sink diode
XM8 slown slown vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1  ; diode, sets the slow sink ratio

* preset up replica
XM9 presetup pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; 1 uA
XM10 presetup presetup vthlow vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1  ; ten gate-driver followers
XM11 vthlow vthlow vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1  ; bank switch at low density, 0.1 V under its threshold

* preset down replica
XM12 vthhigh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; 3 uA, 1 uA of it leaves through XM14
XM13 vthhigh vthhigh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; bank switch at high density, top of the conduction window
XM14 vthhigh vthhigh presetdown vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1  ; ten gate-driver preset diodes
XM15 presetdown vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; 1 uA

* unit drivers
Xunit0 vdd vss fast fastb b0 g0 slowp slown presetup presetdown gate_driver
Xunit1 vdd vss fast fastb b1 g1 slowp slown presetup presetdown gate_driver
Xunit2 vdd vss fast fastb b2 g2 slowp slown presetup presetdown gate_driver
Xunit3 vdd vss fast fastb b3 g3 slowp slown presetup presetdown gate_driver
Xunit4 vdd vss fast fastb b4 g4 slowp slown presetup presetdown gate_driver
Xunit5 vdd vss fast fastb b5 g5 slowp slown presetup presetdown gate_driver
Xunit6 vdd vss fast fastb b6 g6 slowp slown presetup presetdown gate_driver

* wire loads
Cw1 fastb vss 10f  ; wire load estimate
Cw2 pbias vss 2f  ; wire load estimate
Cw3 slowp vss 10f  ; wire load estimate
Cw4 slown vss 10f  ; wire load estimate
Cw5 presetup vss 10f  ; wire load estimate
Cw6 presetdown vss 10f  ; wire load estimate
Cw7 vthlow vss 1f  ; wire load estimate
Cw8 vthhigh vss 1f  ; wire load estimate
.ends band_driver
