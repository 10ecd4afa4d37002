charge pump bench: up/down match over vctrl and leakage with the pump disabled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/charge_pump.spice
.param vdd=1.8
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vhi hi 0 {vdd}

* bias lines, one unit mirror each as the bias block gives
Ibn vdd vbn 10u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Ibp vbp 0 10u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* steering inputs, up held on first
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* ladder tap behind its source impedance
Vmid tap 0 {0.6*vdd}
Rmid tap vmid 5k

* vctrl held by the bench, one ammeter per pump
Vc vc 0 1.08
Vam0 vc c0 0
Vam7 vc c7 0
Vaml0 vc cl0 0
Vaml7 vc cl7 0
Vamp vc cp 0

* pumps in band 0 and band 7
X0 vdd 0 vbn vbp up upb dn dnb hi 0 0 0 0 0 0 0 0 vmid c0 charge_pump
X7 vdd 0 vbn vbp up upb dn dnb hi 0 hi hi hi hi hi hi hi vmid c7 charge_pump

* disabled pumps for leakage
Xl0 vdd 0 vbn vbp up upb dn dnb 0 0 0 0 0 0 0 0 0 vmid cl0 charge_pump
Xl7 vdd 0 vbn vbp up upb dn dnb 0 0 hi hi hi hi hi hi hi vmid cl7 charge_pump

* idle pump on its own supply for power
Xp vddp 0 vbn vbp 0 hi 0 hi hi 0 0 0 0 0 0 0 0 vmid cp charge_pump

.control
set num_threads=1
dc Vc 0.6 1.5 0.01
let vsupply = v(vdd)[0]
alter vup dc=0
alter vupb dc=$&vsupply
alter vdn dc=$&vsupply
alter vdnb dc=0
dc Vc 0.6 1.5 0.01

* mismatch in band 0 and band 7
let iup0 = -dc1.i(vam0)
let idn0 = dc2.i(vam0)
let iup7 = -dc1.i(vam7)
let idn7 = dc2.i(vam7)
let mm0 = 200*abs(iup0-idn0)/(iup0+idn0)
let mm7 = 200*abs(iup7-idn7)/(iup7+idn7)
* worst over the whole window, which holds the 0.8, 1.08 and 1.35 V points
meas dc worst0 max mm0 from=0.8 to=1.35
meas dc worst7 max mm7 from=0.8 to=1.35
let mismatch = 0.5*(worst0+worst7+abs(worst0-worst7))

* currents at the window centre
meas dc iup0c find iup0 at=1.08
meas dc iup7c find iup7 at=1.08
let icp0 = iup0c*1e6
let icp7 = iup7c*1e6

* leakage, both input states, and idle power
meas dc leak0a find dc1.i(vaml0) at=1.08
meas dc leak7a find dc1.i(vaml7) at=1.08
meas dc leak0b find i(vaml0) at=1.08
meas dc leak7b find i(vaml7) at=1.08
let leaka = 0.5*(abs(leak0a)+abs(leak7a)+abs(abs(leak0a)-abs(leak7a)))
let leakb = 0.5*(abs(leak0b)+abs(leak7b)+abs(abs(leak0b)-abs(leak7b)))
let leak = 1e9*0.5*(leaka+leakb+abs(leaka-leakb))
meas dc ivdd find i(vddp) at=1.08
let power = -1e6*ivdd*v(vdd)[0]

echo "mismatch_pct = $&mismatch"
echo "leakage_na = $&leak"
echo "icp_band0_ua = $&icp0"
echo "icp_band7_ua = $&icp7"
echo "power_uw = $&power"
.endc
.end
