* load_step: 0 mA to the rated load and back, 100 ns edges into 10 pF, code 8

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 1u 0 1.01u {vdd})
iload   vout    0 pwl(0 0 20u 0 20.1u {ifull} 30u {ifull} 30.1u 0)

.control
set num_threads=1
save vout
tran 2n 40u

meas tran v_before find v(vout) at=19.9u
meas tran v_low    min  v(vout) from=20u to=30u
meas tran v_loaded find v(vout) at=29.9u
meas tran v_peak   max  v(vout) from=30u to=40u
let undershoot = (v_before - v_low) * 1000

* recovery: the last time in the loaded plateau outside 1 % of its final value
let outside = (abs(v(vout) - v_loaded) gt 0.01 * v_loaded) * (time ge 20u) * (time le 30u)
let t_last = vecmax(time * outside)
let recovery = (t_last - 20u) * 1e9
if recovery < 0
  let recovery = 0
end

echo "vout_before_v = $&v_before"
echo "vout_loaded_v = $&v_loaded"
echo "undershoot_mv = $&undershoot"
echo "recovery_ns = $&recovery"
echo "vout_peak_v = $&v_peak"
.endc
.end
