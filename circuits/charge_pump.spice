* charge_pump: current-steering pump with replica bias and dummy follower
.subckt charge_pump vdd vss vbn vbp up upb dn dnb en hold b0 b1 b2 b3 b4 b5 b6 vmid vctrl

* source widths
* Icp is I0 + k*dI for k asserted band lines. wn0 = 2.59 gives I0 = 4.4 uA and wnu = 0.64 gives dI = 0.93 uA at tt,
* for a loop the model puts at 4.6 to 7.7 MHz over the corners, above its row. Keep wp0 = 4*wn0 and wpu = 4*wnu so
* that every PMOS unit stays in proportion to its NMOS unit.
.param wn0=2.59 wnu=0.64 wp0=10.36 wpu=2.56

* vbp is not used, because the replica amplifier sets the source gates.

* enable and band inverters
XMI1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMI1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMI2n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMI2p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB4n bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB4p bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB5n bb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB5p bb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum
XMB6n bb6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; static control, minimum
XMB6p bb6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; static control, minimum

* steering gate drive
XMG1na gup_out up mg1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG1nb mg1_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG1pa gup_out up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG1pb gup_out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG2na gup_dum upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG2nb gup_dum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG2pa gup_dum upb mg2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG2pb mg2_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG3na gdn_out dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG3nb gdn_out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG3pa gdn_out dnb mg3_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG3pb mg3_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG4na gdn_dum dn mg4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG4nb mg4_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG4pa gdn_dum dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt
XMG4pb gdn_dum en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; NAND and NOR ratio nulls the net charge at tt

* pump sources
XMSP0 srcp vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp0} l=4 ad={wp0*0.29} as={wp0*0.29} pd={2*(wp0+0.29)} ps={2*(wp0+0.29)} nf=1  ; I0 source, lvt keeps vbpc in the amplifier range, l=4 for matching
XMKP0 snkn vbn vss vss sky130_fd_pr__nfet_01v8 w={wn0} l=4 ad={wn0*0.29} as={wn0*0.29} pd={2*(wn0+0.29)} ps={2*(wn0+0.29)} nf=1  ; I0 sink, l=4 for matching
XMSP1 srcp vbpm psp0 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP1 psp0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP1 snkn vbn nsp0 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP1 nsp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP2 srcp vbpm psp1 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP2 psp1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP2 snkn vbn nsp1 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP2 nsp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP3 srcp vbpm psp2 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP3 psp2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP3 snkn vbn nsp2 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP3 nsp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP4 srcp vbpm psp3 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP4 psp3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP4 snkn vbn nsp3 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP4 nsp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP5 srcp vbpm psp4 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP5 psp4 bb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP5 snkn vbn nsp4 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP5 nsp4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP6 srcp vbpm psp5 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP6 psp5 bb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP6 snkn vbn nsp5 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP6 nsp5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSP7 srcp vbpm psp6 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMEP7 psp6 bb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKP7 snkn vbn nsp6 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFP7 nsp6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV

* steering switches
XMW1 vctrl gup_out srcp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; low drop at 41 uA, small charge injection
XMW2 vdum gup_dum srcp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; copy of MW1
XMW3 vctrl gdn_out snkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; low drop at 41 uA, small charge injection
XMW4 vdum gdn_dum snkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; copy of MW3

* replica of the on branch
XMSR0 srcr vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp0} l=4 ad={wp0*0.29} as={wp0*0.29} pd={2*(wp0+0.29)} ps={2*(wp0+0.29)} nf=1  ; I0 source, lvt keeps vbpc in the amplifier range, l=4 for matching
XMKR0 snkr vbn vss vss sky130_fd_pr__nfet_01v8 w={wn0} l=4 ad={wn0*0.29} as={wn0*0.29} pd={2*(wn0+0.29)} ps={2*(wn0+0.29)} nf=1  ; I0 sink, l=4 for matching
XMSR1 srcr vbpc psr0 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER1 psr0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR1 snkr vbn nsr0 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR1 nsr0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR2 srcr vbpc psr1 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER2 psr1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR2 snkr vbn nsr1 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR2 nsr1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR3 srcr vbpc psr2 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER3 psr2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR3 snkr vbn nsr2 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR3 nsr2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR4 srcr vbpc psr3 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER4 psr3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR4 snkr vbn nsr3 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR4 nsr3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR5 srcr vbpc psr4 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER5 psr4 bb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR5 snkr vbn nsr4 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR5 nsr4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR6 srcr vbpc psr5 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER6 psr5 bb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR6 snkr vbn nsr5 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR6 nsr5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMSR7 srcr vbpc psr6 vdd sky130_fd_pr__pfet_01v8_lvt w={wpu} l=4 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)} nf=1  ; one band unit, l=4 for matching
XMER7 psr6 bb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; band enable, drop under 10 mV
XMKR7 snkr vbn nsr6 vss sky130_fd_pr__nfet_01v8 w={wnu} l=4 ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)} nf=1  ; one band unit, l=4 for matching
XMFR7 nsr6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; band enable, drop under 10 mV
XMW5 vrep vss srcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; copy of MW1, always on
XMW6 vrep vdd snkr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; copy of MW3, always on

* replica amplifier, vrep to vctrl
XMA1 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; 5 uA tail keeps gm low for the Miller loop
XMA2 ma vrep ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt pair for vctrl down to 0.6 V
XMA3 vbpc vctrl ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt pair for vctrl down to 0.6 V
XMA4 ma ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; lvt mirror leaves the pair in saturation
XMA5 vbpc ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; lvt mirror leaves the pair in saturation
XRA1 vbpc vcz vss sky130_fd_pr__res_high_po w=0.69 l=16  ; 8 kOhm puts the Miller zero in the left half plane
XCA1 vcz vrep sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF Miller, splits the vrep pole
XRA2 vbpc vbpm vss sky130_fd_pr__res_high_po w=0.35 l=53  ; 50 kOhm keeps the pump gates out of the replica loop

* dummy follower, vdum to vctrl
XMF1 tf vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 20 uA tail slews vdum back after long pulses
XMF2 mf vctrl tf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt pair for vctrl down to 0.6 V
XMF3 vdum vdum tf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt pair for vctrl down to 0.6 V
XMF4 mf mf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt mirror, output to 1.5 V
XMF5 vdum mf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt mirror, output to 1.5 V
XCF1 vdum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF holds vdum while the follower slews

* hold switch to vmid
XMH1 vctrl hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; lvt closes the pass gate gap near vmid when slow and cold
XMH2 vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; lvt closes the pass gate gap near vmid when slow and cold

* wire loads
Cwvctrl vctrl vss 10f  ; wire load estimate
Cwvdum vdum vss 5f  ; wire load estimate
Cwsrcp srcp vss 3f  ; wire load estimate
Cwsnkn snkn vss 3f  ; wire load estimate
Cwvrep vrep vss 3f  ; wire load estimate
Cwvbpc vbpc vss 3f  ; wire load estimate
Cwvbpm vbpm vss 8f  ; wire load estimate
Cwgu1 gup_out vss 2f  ; wire load estimate
Cwgu2 gup_dum vss 2f  ; wire load estimate
Cwgd1 gdn_out vss 2f  ; wire load estimate
Cwgd2 gdn_dum vss 2f  ; wire load estimate

.ends charge_pump
