* function: wake-up at 1 mA, then 0 mA, the rated load and 0 mA at code 8
* The 1 mA load is resistive (1.8 kOhm) through power-down and wake-up, so it
* never drags VOUT below VSS while MP is off. The rated sink comes on only while
* the regulator runs.

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 2u 0 2.01u {vdd})
vres    w1      0 pwl(0 1 17u 1 17.1u 0)
vsink   wfull     0 pwl(0 0 32u 0 32.1u 1 47u 1 47.1u 0)
bload   vout    0 i = v(vout) / 1.8k * v(w1) + ifull * v(wfull)

.control
set num_threads=1
save vout vdd_pin xdut.xtop.og xdut.xtop.xreg.xcore.y
tran 10n 62u

* settled output at the end of each plateau
meas tran v_1ma   find v(vout) at=16.9u
meas tran v_0ma   find v(vout) at=31.9u
meas tran v_full  find v(vout) at=46.9u
meas tran v_0mb   find v(vout) at=61.9u
let err_1ma  = abs(v_1ma  - 1.8) / 1.8 * 100
let err_0ma  = abs(v_0ma  - 1.8) / 1.8 * 100
let err_full = abs(v_full - 1.8) / 1.8 * 100
let err_0mb  = abs(v_0mb  - 1.8) / 1.8 * 100
let worst = err_1ma
if err_0ma > worst
  let worst = err_0ma
end
if err_full > worst
  let worst = err_full
end
if err_0mb > worst
  let worst = err_0mb
end

* OG against VDD, and the floor clamp node (near 0 V while the clamp is off)
meas tran og_0ma   find v(xdut.xtop.og) at=31.9u
meas tran og_full  find v(xdut.xtop.og) at=46.9u
meas tran vdd_0ma  find v(vdd_pin) at=31.9u
meas tran vdd_full find v(vdd_pin) at=46.9u
meas tran y_0ma    find v(xdut.xtop.xreg.xcore.y) at=31.9u
meas tran y_full   find v(xdut.xtop.xreg.xcore.y) at=46.9u
let og_vdd_0ma  = vdd_0ma - og_0ma
let og_vdd_full = vdd_full - og_full

echo "vout_1ma_v = $&v_1ma"
echo "vout_0ma_v = $&v_0ma"
echo "vout_full_v = $&v_full"
echo "vout_0ma_end_v = $&v_0mb"
echo "og_below_vdd_0ma_v = $&og_vdd_0ma"
echo "og_below_vdd_full_v = $&og_vdd_full"
echo "floor_clamp_0ma_v = $&y_0ma"
echo "floor_clamp_full_v = $&y_full"
echo "vout_error_pct = $&worst"
.endc
.end
