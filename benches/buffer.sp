omega-inject-clock buffer bench: coupling buffer and clock driver duty cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring_core/coupling_buffer.spice
.include ../circuits/ck_driver.spice

.param vdd=1.8
.param vring=1.1
.param freq=800e6
.csparam frequency={freq}
.options method=trap

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vdriver vdd vdd_driver 0
vrail rail 0 {vring}

* ring-like source
* Two inverters on the ring rail give the ring node real 150 ps edges at a fixed frequency.
vreference source 0 pulse(0 {vring} 0 100p 100p {0.5/freq-100p} {1/freq})
xs1 shaped source 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1  ; first shaping stage
xs2 shaped source rail rail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1  ; first shaping stage
xs3 ring shaped 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1  ; ring-like fall time
xs4 ring shaped rail rail sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1  ; rise sized for 50% duty at the ring node
cring ring 0 20f  ; ring node without the buffer

* output path as wired at the top level
xbuffer vdd 0 ring cko coupling_buffer
xdriver vdd_driver 0 cko ck ckb ck_driver
cck ck 0 100f
cckb ckb 0 100f

.control
set num_threads=1

* settle the coupling node, then measure eight cycles
* The coupling node starts biased for a ring held low and needs about 100 cycles to centre.
let period = 1/frequency
let tstart = 100*period
let tstop = 110*period
tran 5p $&tstop

let half = mean(v(vdd))/2
foreach node ck ckb
  * A failed measure keeps its value, so each one starts from -1 and a miss prints a negative duty.
  let first = -1
  let last = -1
  meas tran first when v($node)=$&half rise=1 td=$&tstart
  meas tran last when v($node)=$&half rise=9 td=$&tstart
  let high = 0
  let count = 1
  repeat 8
    let pulse = -1
    meas tran pulse trig v($node) val=$&half rise=$&count td=$&tstart targ v($node) val=$&half fall=$&count td=$&first
    let high = high + pulse
    let count = count + 1
  end
  let duty = 100*high/abs(last - first + 1e-15)
  echo duty_pct = $&duty
end

* ck_driver supply power
let current = -1
meas tran current avg i(vdriver) from=$&tstart to=$&tstop
let power = 1000*current*mean(v(vdd))
echo power_mw = $&power
.endc

.end
