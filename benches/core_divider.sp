* core_divider: divider ratio of apareg_core alone at code 8
* VOUT is held at 1.8 V and G at VSS (MP off), the trim gates at the rails.
* The tap FB must sit at VOUT x 42/63 (code 8 shorts the 8-unit segment).

.include spice/apareg.spice

xcore   vdd 0 vout 0 fb fb og 0 0 en_b t0 t1 t2 t3 vout og  apareg_core

vsup    vdd  0 {vdd}
vout    vout_src 0 1.8
rout    vout_src vout 10
vog     og   0 {vdd}
ven     en_b 0 0
vt0     t0   0 0
vt1     t1   0 0
vt2     t2   0 0
vt3     t3   0 {vdd}

.control
set num_threads=1
op
let ratio = v(fb) / v(vout)
let error = (ratio / (42 / 63) - 1) * 100
let error_abs = abs(error)
echo "divider_ratio = $&ratio"
echo "ratio_error_pct = $&error_abs"
.endc
.end
