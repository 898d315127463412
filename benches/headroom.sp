* headroom: pass-gate headroom at the rated load, code 8
* Vdsat comes from a lone kit device with the size of MCUR, biased at the
* voltages of nets G and OG, because device names do not survive extraction.

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 1u 0 1.01u {vdd})
* the sink comes on after the wake-up
iload   vout    0 pwl(0 0 12u 0 12.1u {ifull})

* one unit of MCUR alone, at the bias of G and OG (the kit's threshold follows
* the instance width, so the unit's own geometry is used)
eog     og_copy 0 xdut.xtop.og 0 1
eg      g_copy  0 xdut.xtop.xreg.g  0 1
xlone   g_copy og_copy vdd_pin vdd_pin sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2

.control
set num_threads=1
save vout vdd_pin xdut.xtop.xreg.g xdut.xtop.og @m.xlone.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 10n 25u
meas tran v_supply find v(vdd_pin) at=24.9u
meas tran v_gate   find v(xdut.xtop.xreg.g) at=24.9u
meas tran v_og     find v(xdut.xtop.og) at=24.9u
meas tran v_out    find v(vout) at=24.9u
meas tran vdsat    find @m.xlone.msky130_fd_pr__pfet_g5v0d10v5[vdsat] at=24.9u
let margin = (v_supply - v_gate - abs(vdsat)) * 1000
let below = (v_supply - v_gate) * 1000
echo "vout_v = $&v_out"
echo "gate_below_vdd_mv = $&below"
echo "mcur_vdsat_v = $&vdsat"
echo "margin_mv = $&margin"
.endc
.end
