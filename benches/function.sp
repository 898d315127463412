* function: wake-up at 1 mA, then 0, 10 and 0 mA at code 8
* The 1 mA load is resistive (1.8 kOhm) through power-down and wake-up, so it
* never drags VOUT below VSS while MP is off. The 10 mA sink comes on only while
* the regulator runs.

.include spice/apareg.spice
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 2u 0 2.01u {vdd})
vres    w1      0 pwl(0 1 17u 1 17.1u 0)
vsink   w10     0 pwl(0 0 32u 0 32.1u 1 47u 1 47.1u 0)
bload   vout    0 i = v(vout) / 1.8k * v(w1) + 10m * v(w10)

.control
set num_threads=1
save vout vdd_pin xdut.og xdut.xreg.xcore.y
tran 10n 62u

* settled output at the end of each plateau
meas tran v_1ma   find v(vout) at=16.9u
meas tran v_0ma   find v(vout) at=31.9u
meas tran v_10ma  find v(vout) at=46.9u
meas tran v_0mb   find v(vout) at=61.9u
let err_1ma  = abs(v_1ma  - 1.8) / 1.8 * 100
let err_0ma  = abs(v_0ma  - 1.8) / 1.8 * 100
let err_10ma = abs(v_10ma - 1.8) / 1.8 * 100
let err_0mb  = abs(v_0mb  - 1.8) / 1.8 * 100
let worst = err_1ma
if err_0ma > worst
  let worst = err_0ma
end
if err_10ma > worst
  let worst = err_10ma
end
if err_0mb > worst
  let worst = err_0mb
end

* OG against VDD, and the floor clamp node (near 0 V while the clamp is off)
meas tran og_0ma   find v(xdut.og) at=31.9u
meas tran og_10ma  find v(xdut.og) at=46.9u
meas tran vdd_0ma  find v(vdd_pin) at=31.9u
meas tran vdd_10ma find v(vdd_pin) at=46.9u
meas tran y_0ma    find v(xdut.xreg.xcore.y) at=31.9u
meas tran y_10ma   find v(xdut.xreg.xcore.y) at=46.9u
let og_vdd_0ma  = vdd_0ma - og_0ma
let og_vdd_10ma = vdd_10ma - og_10ma

echo "vout_1ma_v = $&v_1ma"
echo "vout_0ma_v = $&v_0ma"
echo "vout_10ma_v = $&v_10ma"
echo "vout_0ma_end_v = $&v_0mb"
echo "og_below_vdd_0ma_v = $&og_vdd_0ma"
echo "og_below_vdd_10ma_v = $&og_vdd_10ma"
echo "floor_clamp_0ma_v = $&y_0ma"
echo "floor_clamp_10ma_v = $&y_10ma"
echo "vout_error_pct = $&worst"
.endc
.end
