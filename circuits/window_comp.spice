* window_comp: vctrl window flags and the hold level

.subckt window_comp vdd vss vbn vctrl hi lo vmid

* threshold ladder, 20 units of about 29 kOhm
XRL1 vdd ladder1 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit, 3 uA through the ladder, 0.69 wide for matching
XRL2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL5 ladder4 taphi vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL6 taphi ladder6 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL7 ladder6 ladder7 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL8 ladder7 tapmid vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL9 tapmid ladder9 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL11 ladder10 taplo vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL12 taplo ladder12 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL13 ladder12 ladder13 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL14 ladder13 ladder14 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL15 ladder14 ladder15 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL16 ladder15 ladder16 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL17 ladder16 ladder17 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL18 ladder17 ladder18 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL19 ladder18 ladder19 vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit
XRL20 ladder19 vss vss sky130_fd_pr__res_high_po w=0.69 l=60  ; unit

* high comparator, output rises when vctrl passes taphi
XMHT hitail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; one bias unit
XMH1 himirror vctrl hitail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; low threshold for headroom near 1.35 V
XMH2 hiamp taphi hitail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; matched to XMH1
XMH3 himirror himirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; low threshold for headroom
XMH4 hiamp himirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; matched to XMH3
XMH5 hiinv hiamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; gain stage, outruns the 10 uA sink
XMH6 hiinv vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; one bias unit
XMH7 hi hiinv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; output buffer
XMH8 hi hiinv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; output buffer
* About 0.7 uA pulled from hiamp while the flag is low raises the rising trip point by about 10 mV.
XMH9 hihyst vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; about 1/14 of a bias unit
XMH10 hiamp hiinv hihyst vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; switch

* low comparator, output rises when vctrl drops below taplo
XMLT lotail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; one bias unit
XML1 lomirror taplo lotail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; low threshold keeps the tail alive at 0.8 V
XML2 loamp vctrl lotail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; matched to XML1
XML3 lomirror lomirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; low threshold for headroom
XML4 loamp lomirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; matched to XML3
XML5 loinv loamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; gain stage, outruns the 10 uA sink
XML6 loinv vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; one bias unit
XML7 lo loinv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; output buffer
XML8 lo loinv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; output buffer
XML9 lohyst vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  ; about 1/14 of a bias unit
XML10 loamp loinv lohyst vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; switch

* vmid follower
* The tap alone is about 140 kOhm, far too slow for the 60 pF that the hold switch connects.
XMFT midtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; two bias units, 0.3 V/us into 60 pF
XMF1 midmirror tapmid midtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; low threshold for tail headroom
XMF2 vmid vmid midtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; matched to XMF1
XMF3 midmirror midmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; 1 um length for offset
XMF4 vmid midmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  ; matched to XMF3

Cwtaphi taphi vss 5f  ; wire load estimate
Cwtapmid tapmid vss 5f  ; wire load estimate
Cwtaplo taplo vss 5f  ; wire load estimate
Cwhiamp hiamp vss 2f  ; wire load estimate
Cwhiinv hiinv vss 2f  ; wire load estimate
Cwloamp loamp vss 2f  ; wire load estimate
Cwloinv loinv vss 2f  ; wire load estimate
Cwvmid vmid vss 10f  ; wire load estimate
Cwhi hi vss 5f  ; wire load estimate
Cwlo lo vss 5f  ; wire load estimate

.ends window_comp
