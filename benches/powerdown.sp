* powerdown: supply current with EN low at no load, code 8
* The macro is enabled first and then powered down, so the figure covers the
* state reached from regulation.

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 1u 0 1.01u {vdd} 15u {vdd} 15.01u 0)

.control
set num_threads=1
save vout i(vsup)
tran 10n 60u
meas tran i_supply avg i(vsup) from=50u to=60u
meas tran v_out find v(vout) at=59.9u
let ipd = -i_supply * 1e6
echo "vout_v = $&v_out"
echo "ipd_ua = $&ipd"
.endc
.end
