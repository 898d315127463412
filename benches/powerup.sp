* powerup: VDD ramps in 1 us, 10 us and 1 ms with EN tied high, at 0 and 1 mA
* The 1 mA load is a 1.8 kOhm resistor, which draws nothing before VOUT rises.

.include spice/apareg.spice
.param code = 8
.param tramp = 10u
.param rload = 1e12
.include benches/harness.inc

vsup    vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup    vdd_src vdd_pin 1
een     en_src  0 vdd_pin 0 1
rload   vout    0 {rload}

.control
set num_threads=1
save vout
set worst = 0

* 10 us ramp, 0 mA
tran 10n 40u uic
meas tran p1 max v(vout)
meas tran f1 find v(vout) at=39.9u
echo "vout_peak_10us_0ma_v = $&p1"
echo "vout_end_10us_0ma_v = $&f1"
if p1 > $worst
  set worst = "$&p1"
end

* 10 us ramp, 1 mA
alterparam rload = 1.8k
reset
tran 10n 40u uic
meas tran p2 max v(vout)
meas tran f2 find v(vout) at=39.9u
echo "vout_peak_10us_1ma_v = $&p2"
echo "vout_end_10us_1ma_v = $&f2"
if p2 > $worst
  set worst = "$&p2"
end

* 1 ms ramp, 1 mA
alterparam tramp = 1m
reset
tran 100n 1.03m uic
meas tran p3 max v(vout)
meas tran f3 find v(vout) at=1.029m
echo "vout_peak_1ms_1ma_v = $&p3"
echo "vout_end_1ms_1ma_v = $&f3"
if p3 > $worst
  set worst = "$&p3"
end

* 1 ms ramp, 0 mA
alterparam rload = 1e12
reset
tran 100n 1.03m uic
meas tran p4 max v(vout)
meas tran f4 find v(vout) at=1.029m
echo "vout_peak_1ms_0ma_v = $&p4"
echo "vout_end_1ms_0ma_v = $&f4"
if p4 > $worst
  set worst = "$&p4"
end

* 1 us ramp, 1 mA and 0 mA: the op-amp meets the largest error while OG is
* still at VDD
alterparam tramp = 1u
alterparam rload = 1.8k
reset
tran 10n 40u uic
meas tran p5 max v(vout)
meas tran f5 find v(vout) at=39.9u
echo "vout_peak_1us_1ma_v = $&p5"
echo "vout_end_1us_1ma_v = $&f5"
if p5 > $worst
  set worst = "$&p5"
end

alterparam rload = 1e12
reset
tran 10n 40u uic
meas tran p6 max v(vout)
meas tran f6 find v(vout) at=39.9u
echo "vout_peak_1us_0ma_v = $&p6"
echo "vout_end_1us_0ma_v = $&f6"
if p6 > $worst
  set worst = "$&p6"
end

echo "vout_peak_v = $worst"
.endc
.end
