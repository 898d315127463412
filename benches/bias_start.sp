* bias_start: beta multiplier start-up from every node discharged
* First a 1 ms VDD ramp with EN tied high, then a settled supply with EN rising
* at 20 us. The bias counts as started when VBN has left VSS and VBP has left
* VDD by 0.4 V each, with VOUT regulating.

.include benches/regulator.inc
.param code = 8
.param tramp = 1m
.param ten = 0
.include benches/harness.inc

vsup    vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup    vdd_src vdd_pin 1
een     en_gate 0 vdd_pin 0 1
* EN follows VDD from the start when ten = 0, else rises at ten
ven     en_step 0 pwl(0 0 {ten} 0 {ten + 10n} 1)
ben     en_src  0 v = v(en_gate) * (ten == 0 ? 1 : v(en_step))

.control
set num_threads=1
save vout vdd_pin xdut.xtop.xreg.vbn xdut.xtop.xreg.vbp

* slow ramp with EN high
tran 100n 1.05m uic
meas tran vbn1 find v(xdut.xtop.xreg.vbn) at=1.049m
meas tran vbp1 find v(xdut.xtop.xreg.vbp) at=1.049m
meas tran vdd1 find v(vdd_pin) at=1.049m
meas tran vo1  find v(vout) at=1.049m
meas tran pk1  max v(vout)
let ok1 = (vbn1 gt 0.4) * ((vdd1 - vbp1) gt 0.4) * (abs(vo1 - 1.8) lt 0.09)
echo "vbn_ramp_v = $&vbn1"
echo "vout_ramp_v = $&vo1"
echo "vout_peak_ramp_v = $&pk1"
echo "started_ramp = $&ok1"
set started_ramp = "$&ok1"

* settled supply, EN rising at 20 us
alterparam tramp = 10u
alterparam ten = 20u
reset
tran 10n 40u uic
meas tran vbn2 find v(xdut.xtop.xreg.vbn) at=39.9u
meas tran vbp2 find v(xdut.xtop.xreg.vbp) at=39.9u
meas tran vdd2 find v(vdd_pin) at=39.9u
meas tran vo2  find v(vout) at=39.9u
meas tran pk2  max v(vout)
let ok2 = (vbn2 gt 0.4) * ((vdd2 - vbp2) gt 0.4) * (abs(vo2 - 1.8) lt 0.09)
echo "vbn_en_v = $&vbn2"
echo "vout_en_v = $&vo2"
echo "vout_peak_en_v = $&pk2"
echo "started_en = $&ok2"

let started = ok2 * $started_ramp
echo "started = $&started"
.endc
.end
