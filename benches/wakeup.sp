* wakeup: EN rising at 1 mA, at 0 mA, and after 100 ns EN-low pulses
* One transient holds the four wake-ups in turn. The 1 mA load is a 1.8 kOhm
* resistor, so no sink drags VOUT below VSS while MP is off. With it the
* first pulse empties the output, and at no load the second leaves it partly
* charged, with only the bleed to discharge it.

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
* 1 mA wake-up at 2 us, power-down at 22 us, 0 mA wake-up at 32 us,
* 100 ns EN-low pulses at 52 us (1 mA) and 80 us (0 mA)
ven     en_src  0 pwl(0 0 2u 0 2.01u {vdd} 22u {vdd} 22.01u 0 32u 0 32.01u {vdd}
+                     52u {vdd} 52.01u 0 52.1u 0 52.11u {vdd}
+                     80u {vdd} 80.01u 0 80.1u 0 80.11u {vdd})
* resistor on until the 0 mA wake-up, off through it, on again for the first
* pulse, off from 72 us
vres    w1      0 pwl(0 1 27u 1 27.01u 0 47u 0 47.01u 1 72u 1 72.01u 0)
bload   vout    0 i = v(vout) / 1.8k * v(w1)

.control
set num_threads=1
save vout
tran 5n 100u

* 1 mA from a powered-down start
meas tran v_final1 avg v(vout) from=21u to=21.9u
meas tran v_peak1  max v(vout) from=2u to=21.9u
let out1 = (abs(v(vout) - v_final1) gt 0.02 * v_final1) * (time ge 2u) * (time le 21.9u)
let t_settle1 = (vecmax(time * out1) - 2u) * 1e6

* 0 mA
* window ends before the resistor returns at 47 us
meas tran v_final2 avg v(vout) from=46u to=46.9u
meas tran v_peak2  max v(vout) from=32u to=46.9u
let out2 = (abs(v(vout) - v_final2) gt 0.02 * v_final2) * (time ge 32u) * (time le 46.9u)
let t_settle2 = (vecmax(time * out2) - 32u) * 1e6

* 100 ns EN-low pulse at 1 mA, timed from EN rising again
meas tran v_final3 avg v(vout) from=71u to=71.9u
meas tran v_peak3  max v(vout) from=52u to=71.9u
let out3 = (abs(v(vout) - v_final3) gt 0.02 * v_final3) * (time ge 52.1u) * (time le 71.9u)
let t_settle3 = (vecmax(time * out3) - 52.1u) * 1e6

* 100 ns EN-low pulse at 0 mA, from a partly discharged output
meas tran v_final4 avg v(vout) from=99u to=99.9u
meas tran v_peak4  max v(vout) from=80u to=99.9u
let out4 = (abs(v(vout) - v_final4) gt 0.02 * v_final4) * (time ge 80.1u) * (time le 99.9u)
let t_settle4 = (vecmax(time * out4) - 80.1u) * 1e6

let t_modes = t_settle2
if t_settle3 > t_modes
  let t_modes = t_settle3
end
if t_settle4 > t_modes
  let t_modes = t_settle4
end
let v_modes = v_peak2
if v_peak3 > v_modes
  let v_modes = v_peak3
end
if v_peak4 > v_modes
  let v_modes = v_peak4
end

echo "vout_final_v = $&v_final1"
echo "t_settle_us = $&t_settle1"
echo "vout_peak_v = $&v_peak1"
echo "t_settle_0ma_us = $&t_settle2"
echo "vout_peak_0ma_v = $&v_peak2"
echo "t_settle_pulse_us = $&t_settle3"
echo "vout_peak_pulse_v = $&v_peak3"
echo "t_settle_pulse_0ma_us = $&t_settle4"
echo "vout_peak_pulse_0ma_v = $&v_peak4"
echo "t_settle_modes_us = $&t_modes"
echo "vout_peak_modes_v = $&v_modes"
.endc
.end
