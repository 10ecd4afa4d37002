pfd bench: reset overlap and REF to UP delay at zero phase offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.param vdd=1.8
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* bias lines for the pump load
Ibn vdd vbn 10u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Ibp vbp 0 10u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* retimed edges at 100 MHz, no phase offset
Vref refs 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Rref refs refd 100
Vfb fbs 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Rfb fbs fb 100

Xdut vdd 0 refd fb up upb dn dnb pfd

* pump as the load, vctrl held at the window centre
Vmid tap 0 {0.6*vdd}
Rmid tap vmid 5k
Vc vctrl 0 {0.6*vdd}
Xpump vdd 0 vbn vbp up upb dn dnb hi 0 0 0 0 0 0 0 0 vmid vctrl charge_pump

.control
set num_threads=1
tran 1p 33n
let half = v(vdd)[0]/2

* third cycle
meas tran ref_rise when v(refd)=$&half rise=3
meas tran up_rise when v(up)=$&half rise=3
meas tran dn_rise when v(dn)=$&half rise=3
meas tran up_fall when v(up)=$&half fall=3
meas tran dn_fall when v(dn)=$&half fall=3
meas tran upb_fall when v(upb)=$&half fall=3
meas tran upb_rise when v(upb)=$&half rise=3
* later rise to earlier fall
let overlap = 1e12*(0.5*(up_fall+dn_fall-abs(up_fall-dn_fall)) - 0.5*(up_rise+dn_rise+abs(up_rise-dn_rise)))
let delay = 1e12*(up_rise-ref_rise)
let skew = 1e12*0.5*(abs(upb_fall-up_rise)+abs(upb_rise-up_fall)+abs(abs(upb_fall-up_rise)-abs(upb_rise-up_fall)))

echo "overlap_ps = $&overlap"
echo "up_delay_ps = $&delay"
echo "up_skew_ps = $&skew"
.endc
.end
