* quiescent: supply current enabled at no load, code 8

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 1u 0 1.01u {vdd})

.control
set num_threads=1
save vout i(vsup)
tran 10n 30u
meas tran i_supply avg i(vsup) from=25u to=30u
meas tran v_out find v(vout) at=29.9u
let iq = -i_supply * 1e6
echo "vout_v = $&v_out"
echo "iq_ua = $&iq"
.endc
.end
