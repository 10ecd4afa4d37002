* regulator: ring supply following vctrl

.subckt regulator vdd vss en vbn vctrl vring

* enable inverter
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; minimum logic
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; 2x for equal edges

* error amplifier
XMT1 tail vbn tailsw vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; two bias units, 20 uA
XMT2 tailsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; wide switch, few mV drop
* At the ring's load XMQ holds amp 50 to 220 mV above the mirror's diode, which left vring 1.0 to 3.9 mV above
* vctrl. The vring side of the pair is drawn 21/20 wide to cancel that offset, and the pair's gm hardly changes.
XMA1 mirror vring tail vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 nf=1  ; 21/20 of XMA2, cancels the mirror's systematic offset
XMA2 amp vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; low threshold keeps the tail saturated at vctrl 0.8 V
XMA3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; long for gain, wide for low Vsg at vctrl 1.35 V
XMA4 amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; matched to XMA3

* zero network to vdd
* The network returns to vdd so that amp keeps riding on vdd and XMQ sees no supply ripple.
XRZ1 amp zero1 vss sky130_fd_pr__res_high_po w=1.41 l=16  ; three thirds of 12 kOhm, sets the fast-path gain
XRZ2 zero1 zero2 vss sky130_fd_pr__res_high_po w=1.41 l=16  ; second third
XRZ3 zero2 zero vss sky130_fd_pr__res_high_po w=1.41 l=16  ; last third
XCC1 vdd zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 6.3 pF in all puts the zero near 2 MHz
XCC2 vdd zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; second tile
XCC3 vdd zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; third tile
XCC4 vdd zero sky130_fd_pr__cap_mim_m3_1 w=30 l=15  ; last 0.9 pF

* shift to a ground-referenced current
XMQ sink amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1  ; 4x the mirror in W/L, wide so amp stays high at low headroom
XMN1 sink sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; diode of the 5x mirror
XMN2 gate sink vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1  ; 5x, a larger ratio slows the sink node

* pass mirror
XMD gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 ad=72.5 as=72.5 pd=514.5 ps=514.5 nf=25  ; 1/8 of the pass, its current sets the gate pole
XMP1 vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 ad=290.0 as=290.0 pd=2058.0 ps=2058.0 nf=100  ; half of the pass, l=1 for low drain conductance at 0.3 V
XMP2 vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 ad=290.0 as=290.0 pd=2058.0 ps=2058.0 nf=100  ; half of the pass

* minimum load
* A fixed 100 uA sink keeps the pass current, and with it the loop bandwidth, up when the ring is slow.
XMB vring vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1  ; ten bias units

* disable clamps
XMC1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; pulls the pass gate to vdd
XMC2 amp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; turns XMQ off
XMC3 sink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; turns XMN2 off

* decoupling, 160 tiles of 1.8 pF
XCD1 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD2 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD3 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD4 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD5 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD6 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD7 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD8 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD9 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD10 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD11 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD12 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD13 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD14 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD15 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD16 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD17 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD18 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD19 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD20 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD21 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD22 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD23 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD24 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD25 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD26 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD27 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD28 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD29 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD30 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD31 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD32 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD33 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD34 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD35 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD36 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD37 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD38 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD39 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD40 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD41 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD42 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD43 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD44 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD45 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD46 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD47 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD48 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD49 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD50 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD51 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD52 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD53 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD54 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD55 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD56 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD57 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD58 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD59 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD60 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD61 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD62 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD63 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD64 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD65 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD66 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD67 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD68 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD69 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD70 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD71 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD72 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD73 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD74 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD75 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD76 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD77 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD78 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD79 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD80 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD81 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD82 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD83 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD84 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD85 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD86 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD87 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD88 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD89 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD90 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD91 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD92 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD93 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD94 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD95 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD96 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD97 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD98 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD99 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD100 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD101 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD102 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD103 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD104 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD105 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD106 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD107 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD108 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD109 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD110 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD111 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD112 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD113 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD114 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD115 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD116 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD117 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD118 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD119 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD120 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD121 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD122 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD123 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD124 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD125 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD126 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD127 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD128 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD129 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD130 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD131 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD132 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD133 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD134 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD135 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD136 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD137 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD138 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD139 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD140 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD141 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD142 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD143 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD144 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD145 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD146 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD147 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD148 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD149 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD150 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD151 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD152 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD153 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD154 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD155 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD156 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD157 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD158 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD159 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile
XCD160 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; largest tile

Cwvring vring vss 30f  ; wire load estimate
Cwgate gate vss 20f  ; wire load estimate
Cwamp amp vss 5f  ; wire load estimate
Cwzero zero vss 2f  ; wire load estimate
Cwsink sink vss 5f  ; wire load estimate
Cwtail tail vss 2f  ; wire load estimate
Cwmirror mirror vss 2f  ; wire load estimate
Cwenb enb vss 2f  ; wire load estimate

.ends regulator
