* band gate drivers with a REF-counted glide
.subckt glide_toggle vdd vss clk q

* TSPC flop with its data from qb
XM1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; series pair, wider to charge x
XM2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; series pair, wider to charge x
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum, only discharges x
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; precharge
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stacked evaluate, 2x minimum
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stacked evaluate, 2x minimum
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; single pull-up
XM8 qb y n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stacked, 2x minimum
XM9 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stacked, 2x minimum

* static output
XM10 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; next stage clock and the decoder
XM11 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* wire loads
Cw1 q vss 2f  ; wire load estimate
Cw2 qb vss 1f  ; wire load estimate
.ends glide_toggle

.subckt gate_driver vdd vss fast fastb b g pulse pulseb vbn pbias presetup presetdown

* input inverter
XM1 bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum, logic input
XM2 bn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* fast mode rail drivers
XM3 up1 bn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; rail to rail on the ramp MIM in under 0.1 us
XM4 g fastb up1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; same as XM3
XM5 g fast dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; matched to XM4
XM6 dn1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; same as XM5

* glide up: preset follower and gated source
XM7 upsupply bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch, carries the source current
XM8 g presetup upsupply vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; tenth of the preset replica, stops below the switch threshold
XM9 g upgate upsupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; a 57th of XM12, sets the glide up rate
XM10 upgate pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; holds XM9 off between pulses
XM11 upgate pulse upbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; passes the bias during a pulse, NMOS because the bias sits 1.2 V below vdd

* glide up bias, own to each unit so that no other gate kicks it
XM12 upbias upbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1  ; diode, 57 times XM9, its gate area also holds the bias against XM9's
XM13 upbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; about 2.3 uA from the reference
XC1 vdd upbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF, holds the bias while the XM9 gate charges from it

* glide down: preset diode and gated sink
XM14 dnsupply bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch, carries the sink current
XM15 g g presetmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; with XM16 a twentieth of the preset replica, stops above the conduction window
XM16 presetmid g stop vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; stacked, long so the preset moves the ring's tail under 0.1%/us
XM17 stop bn presetdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; enable switch for the preset diode
XM18 g dngate dnsupply vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; a twelfth of XM21, sets the glide down rate, single because a stack's floating middle node pumps charge into g at 125 C
XM19 dngate pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; holds the sink off between pulses
XM20 dngate pulse dnbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; passes the bias during a pulse

* glide down bias
XM21 dnbias dnbias vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=7.5 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 nf=1  ; diode, 1 uA, twelve times XM18
XM22 dnbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; a tenth of the 10 uA diode
XC2 dnbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF, holds the bias within about 15 mV while the sink gate charges from it

* ramp capacitor
XC3 g vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; with XC4 2.5 pF, about 1.2 mV/us from the gated source or sink at a 1/32 duty
XC4 g vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; same as XC3

* wire loads
Cw1 bn vss 1f  ; wire load estimate
Cw2 upsupply vss 1f  ; wire load estimate
Cw3 dnsupply vss 1f  ; wire load estimate
Cw4 stop vss 1f  ; wire load estimate
Cw5 upgate vss 1f  ; wire load estimate
Cw6 dngate vss 1f  ; wire load estimate
Cw7 upbias vss 2f  ; wire load estimate
Cw8 dnbias vss 2f  ; wire load estimate
.ends gate_driver

.subckt band_driver vdd vss vbn ref fast b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6

* mode inverter
XM1 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum, static most of the time
XM2 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n

* reference mirrors
XM3 pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; unit sink, 10 uA
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; unit source diode

* REF buffer
XM5 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; light load on the REF line
XM6 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; 2x n
XM7 clk refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; drives the first flop and the decoder
XM8 clk refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; 2x n

* divide by 16
Xcount0 vdd vss clk q0 glide_toggle
Xcount1 vdd vss q0 q1 glide_toggle
Xcount2 vdd vss q1 q2 glide_toggle
Xcount3 vdd vss q2 q3 glide_toggle

* pulse in the low half of one REF cycle in 16
* The ripple settles while clk is high, so the decoder only looks while clk is low.
XM9 allb q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; NAND pull-ups, minimum
XM10 allb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; same as XM9
XM11 allb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; same as XM9
XM12 allb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; same as XM9
XM13 allb q0 nand1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; stack of four, 2x minimum
XM14 nand1 q1 nand2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; same as XM13
XM15 nand2 q2 nand3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; same as XM13
XM16 nand3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; same as XM13
XM17 nor1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; NOR pull-up stack, 4x n
XM18 pulse allb nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; same as XM17
XM19 pulse clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum
XM20 pulse allb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; minimum
XM21 pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; drives seven units
XM22 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1  ; 2x n

* preset up replica
XM23 presetup pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; 1 uA
XM24 presetup presetup vthlow vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1  ; ten gate-driver followers
XM25 vthlow vthlow vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1  ; bank switch at 50 nA/um, its follower tail fades 0.1 V under where the ring starts to move

* preset down replica
XM26 vthhigh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; 3 uA, 1 uA of it leaves through XM28 and XM29
XM27 vthhigh vthhigh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; bank switch at high density, top of the conduction window
XM28 vthhigh vthhigh presetmid vss sky130_fd_pr__nfet_01v8 w=8.4 l=7.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 nf=1  ; with XM29 twenty gate-driver preset diodes
XM29 presetmid vthhigh presetdown vss sky130_fd_pr__nfet_01v8 w=8.4 l=7.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 nf=1  ; stacked as the unit's
XM30 presetdown vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; 1 uA

* unit drivers
Xunit0 vdd vss fast fastb b0 g0 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit1 vdd vss fast fastb b1 g1 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit2 vdd vss fast fastb b2 g2 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit3 vdd vss fast fastb b3 g3 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit4 vdd vss fast fastb b4 g4 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit5 vdd vss fast fastb b5 g5 pulse pulseb vbn pbias presetup presetdown gate_driver
Xunit6 vdd vss fast fastb b6 g6 pulse pulseb vbn pbias presetup presetdown gate_driver

* wire loads
Cw1 fastb vss 10f  ; wire load estimate
Cw2 pbias vss 10f  ; wire load estimate
Cw3 refb vss 1f  ; wire load estimate
Cw4 clk vss 3f  ; wire load estimate
Cw5 allb vss 2f  ; wire load estimate
Cw6 pulse vss 15f  ; wire load estimate
Cw7 pulseb vss 15f  ; wire load estimate
Cw8 presetup vss 10f  ; wire load estimate
Cw9 presetdown vss 10f  ; wire load estimate
Cw10 vthlow vss 1f  ; wire load estimate
Cw11 vthhigh vss 1f  ; wire load estimate
.ends band_driver
