* omega_clock: top-level wiring of the leaf blocks

.subckt omega_clock vdd vss ref bias_en reg_en hold track_en inj_en band_fast band0 band1 band2 band3 band4 band5 band6
+ ck ck_b fb vctrl_hi vctrl_lo

* bias and supply
xbias vdd vss bias_en vbn vbp bias
xreg vdd vss reg_en vbn vctrl vring regulator
xwin vdd vss vbn vctrl vctrl_hi vctrl_lo vmid window_comp

* oscillator and band
xband vdd vss vbn ref band_fast band0 band1 band2 band3 band4 band5 band6 g0 g1 g2 g3 g4 g5 g6 band_driver
xring vdd vss vring inj g0 g1 g2 g3 g4 g5 g6 vbn null cko ring_core
xck vdd vss cko ck ck_b ck_driver

* injection and matched reference path
xpulse vdd vss ref inj_en inj ref_c pulse_gen
xmatch vdd vss vring vbn ref_c refd match_delay

* feedback path
xdiv vdd vss null div divider
xretime vdd vss null div bias_en fb retime

* tracking loop
xpfd vdd vss refd fb up upb dn dnb pfd
xcp vdd vss vbn vbp up upb dn dnb track_en hold band0 band1 band2 band3 band4 band5 band6 vmid vctrl charge_pump
xlf vctrl vss loop_filter

* wire load estimates
cw_vbn vbn vss 100f
cw_vbp vbp vss 40f
cw_vctrl vctrl vss 30f
cw_vring vring vss 40f
cw_vmid vmid vss 20f
cw_inj inj vss 5f
cw_ref_c ref_c vss 10f
cw_refd refd vss 10f
cw_null null vss 10f
cw_div div vss 5f
cw_fb fb vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_cko cko vss 10f
cw_g0 g0 vss 10f
cw_g1 g1 vss 10f
cw_g2 g2 vss 10f
cw_g3 g3 vss 10f
cw_g4 g4 vss 10f
cw_g5 g5 vss 10f
cw_g6 g6 vss 10f

.ends omega_clock
