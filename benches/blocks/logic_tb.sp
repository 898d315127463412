* apareg_logic testbench
* ==============================================================================
* logic_tb.sp               EN and TRIM buffer testbench
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/apareg_logic.spice
.temp 27
.param vdd=3.3

* ------------------------------------------------------------------------------
* Timing unit
* ------------------------------------------------------------------------------
* EN pulses at 1 us and 2 us, TRIM pulses at 1.5 us and 2.5 us, then a 20 us
* EN triangle for the thresholds. 0.33 V/us makes the chain delay worth well
* under 1 mV of threshold error.

vsup       vdd_src   0         {vdd}
rsup       vdd_src   vdd_t     1
ven        en_src    0         pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 13u {vdd} 23u 0)
ren        en_src    en_t      1k
vtrim      trim_src  0         pwl(0 0 1.5u 0 1.51u {vdd} 2.5u {vdd} 2.51u 0)
rtrim0     trim_src  trim0_t   1k
rtrim1     trim_src  trim1_t   1k
rtrim2     trim_src  trim2_t   1k
rtrim3     trim_src  trim3_t   1k

xtiming    vdd_t 0 en_t trim0_t trim1_t trim2_t trim3_t en_int_t en_b_t t0_t t1_t t2_t t3_t apareg_logic
cen_int_t  en_int_t  0         0.3p
cen_b_t    en_b_t    0         0.3p
ct0_t      t0_t      0         60f
ct1_t      t1_t      0         60f
ct2_t      t2_t      0         60f
ct3_t      t3_t      0         60f

* ------------------------------------------------------------------------------
* Supply ramp unit
* ------------------------------------------------------------------------------
* EN follows the ramping supply through 1 kOhm, TRIM pins are held low.

vramp      ramp_src  0         pwl(0 0 10u {vdd})
rramp      ramp_src  vdd_r     1
renr       vdd_r     en_r      1k
rtrimr     0         trim_r    1k

xramp      vdd_r 0 en_r trim_r trim_r trim_r trim_r en_int_r en_b_r t0_r t1_r t2_r t3_r apareg_logic
cen_int_r  en_int_r  0         0.3p
cen_b_r    en_b_r    0         0.3p
ct0_r      t0_r      0         60f
ct1_r      t1_r      0         60f
ct2_r      t2_r      0         60f
ct3_r      t3_r      0         60f

* ------------------------------------------------------------------------------
* Static units, one for each input state
* ------------------------------------------------------------------------------
* Index: EN level, then the level of all four TRIM pins.

vsup00     vdd_00    0         {vdd}
ren00      0         en_00     1k
rtrim00    0         trim_00   1k
xstatic00  vdd_00 0 en_00 trim_00 trim_00 trim_00 trim_00 en_int_00 en_b_00 t0_00 t1_00 t2_00 t3_00 apareg_logic

vsup10     vdd_10    0         {vdd}
ren10      vdd_10    en_10     1k
rtrim10    0         trim_10   1k
xstatic10  vdd_10 0 en_10 trim_10 trim_10 trim_10 trim_10 en_int_10 en_b_10 t0_10 t1_10 t2_10 t3_10 apareg_logic

vsup01     vdd_01    0         {vdd}
ren01      0         en_01     1k
rtrim01    vdd_01    trim_01   1k
xstatic01  vdd_01 0 en_01 trim_01 trim_01 trim_01 trim_01 en_int_01 en_b_01 t0_01 t1_01 t2_01 t3_01 apareg_logic

vsup11     vdd_11    0         {vdd}
ren11      vdd_11    en_11     1k
rtrim11    vdd_11    trim_11   1k
xstatic11  vdd_11 0 en_11 trim_11 trim_11 trim_11 trim_11 en_int_11 en_b_11 t0_11 t1_11 t2_11 t3_11 apareg_logic

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd_src) v(en_t) v(en_int_t) v(en_b_t) v(trim0_t) v(t0_t) v(t3_t) i(vsup)
+    v(vdd_r) v(en_int_r) v(en_b_r) v(t0_r)
+    i(vsup00) i(vsup10) i(vsup01) i(vsup11)
tran 0.1n 24u 0 0.5n

* levels
let supply = v(vdd_src)[0]
let half   = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply

* EN rising at 1 us
meas tran en_rise_at    when v(en_t)=$&half     rise=1 td=0.9u
meas tran int_rise_at   when v(en_int_t)=$&half rise=1 td=0.9u
meas tran b_fall_at     when v(en_b_t)=$&half   fall=1 td=0.9u
meas tran int_rise_edge trig v(en_int_t) val=$&low  rise=1 td=0.9u targ v(en_int_t) val=$&high rise=1 td=0.9u
meas tran b_fall_edge   trig v(en_b_t)   val=$&high fall=1 td=0.9u targ v(en_b_t)   val=$&low  fall=1 td=0.9u

* EN falling at 2 us
meas tran en_fall_at    when v(en_t)=$&half     fall=1 td=1.9u
meas tran int_fall_at   when v(en_int_t)=$&half fall=1 td=1.9u
meas tran b_rise_at     when v(en_b_t)=$&half   rise=1 td=1.9u
meas tran int_fall_edge trig v(en_int_t) val=$&high fall=1 td=1.9u targ v(en_int_t) val=$&low  fall=1 td=1.9u
meas tran b_rise_edge   trig v(en_b_t)   val=$&low  rise=1 td=1.9u targ v(en_b_t)   val=$&high rise=1 td=1.9u

* TRIM pulse
meas tran trim_rise_at  when v(trim0_t)=$&half  rise=1 td=1.4u
meas tran t0_rise_at    when v(t0_t)=$&half     rise=1 td=1.4u
meas tran t0_rise_edge  trig v(t0_t) val=$&low  rise=1 td=1.4u targ v(t0_t) val=$&high rise=1 td=1.4u
meas tran trim_fall_at  when v(trim0_t)=$&half  fall=1 td=2.4u
meas tran t0_fall_at    when v(t0_t)=$&half     fall=1 td=2.4u
meas tran t0_fall_edge  trig v(t0_t) val=$&high fall=1 td=2.4u targ v(t0_t) val=$&low  fall=1 td=2.4u

* EN thresholds on the triangle
meas tran en_vth_rise   find v(en_t) when v(en_int_t)=$&half rise=1 td=3u
meas tran en_vth_fall   find v(en_t) when v(en_int_t)=$&half fall=1 td=13u

* static currents after settling
meas tran idd00 avg i(vsup00) from=10u to=24u
meas tran idd10 avg i(vsup10) from=10u to=24u
meas tran idd01 avg i(vsup01) from=10u to=24u
meas tran idd11 avg i(vsup11) from=10u to=24u

* supply ramp
* EN_INT counts as valid once it stays above 90% of the supply.
meas tran ramp_int_10   find v(en_int_r) when v(vdd_r)=1.0 rise=1
meas tran ramp_b_10     find v(en_b_r)   when v(vdd_r)=1.0 rise=1
meas tran ramp_int_15   find v(en_int_r) when v(vdd_r)=1.5 rise=1
meas tran ramp_b_15     find v(en_b_r)   when v(vdd_r)=1.5 rise=1
meas tran ramp_int_25   find v(en_int_r) when v(vdd_r)=2.5 rise=1
meas tran ramp_b_25     find v(en_b_r)   when v(vdd_r)=2.5 rise=1
meas tran ramp_int_end  find v(en_int_r) at=12u
meas tran ramp_b_end    find v(en_b_r)   at=12u
meas tran ramp_vdd_end  find v(vdd_r)    at=12u
meas tran ramp_peak_b   max  v(en_b_r)   from=0 to=12u
meas tran ramp_peak_t0  max  v(t0_r)     from=0 to=12u
let ramp_gap = v(en_int_r) - 0.9*v(vdd_r)
meas tran ramp_valid    find v(vdd_r)    when ramp_gap=0 cross=last

* figures
let en_vth_rise_v       = en_vth_rise
let en_vth_fall_v       = en_vth_fall
let en_hysteresis_mv    = 1e3*(en_vth_rise - en_vth_fall)
let en_int_delay_rise_ns = 1e9*(int_rise_at - en_rise_at)
let en_b_delay_fall_ns  = 1e9*(b_fall_at - en_rise_at)
let en_int_delay_fall_ns = 1e9*(int_fall_at - en_fall_at)
let en_b_delay_rise_ns  = 1e9*(b_rise_at - en_fall_at)
let en_int_rise_ns      = 1e9*int_rise_edge
let en_int_fall_ns      = 1e9*int_fall_edge
let en_b_rise_ns        = 1e9*b_rise_edge
let en_b_fall_ns        = 1e9*b_fall_edge
let skew_on_ns          = 1e9*(int_rise_at - b_fall_at)
let skew_off_ns         = 1e9*(int_fall_at - b_rise_at)
let trim_delay_rise_ns  = 1e9*(t0_rise_at - trim_rise_at)
let trim_delay_fall_ns  = 1e9*(t0_fall_at - trim_fall_at)
let trim_rise_ns        = 1e9*t0_rise_edge
let trim_fall_ns        = 1e9*t0_fall_edge
let idd_en0_trim0_na    = -1e9*idd00
let idd_en1_trim0_na    = -1e9*idd10
let idd_en0_trim1_na    = -1e9*idd01
let idd_en1_trim1_na    = -1e9*idd11

* Positive skew means EN_INT switches after EN_B. On the off edge that is the
* time both outputs sit high.
echo "en_vth_rise_v = $&en_vth_rise_v"
echo "en_vth_fall_v = $&en_vth_fall_v"
echo "en_hysteresis_mv = $&en_hysteresis_mv"
echo "en_int_delay_rise_ns = $&en_int_delay_rise_ns"
echo "en_int_delay_fall_ns = $&en_int_delay_fall_ns"
echo "en_b_delay_rise_ns = $&en_b_delay_rise_ns"
echo "en_b_delay_fall_ns = $&en_b_delay_fall_ns"
echo "en_int_rise_ns = $&en_int_rise_ns"
echo "en_int_fall_ns = $&en_int_fall_ns"
echo "en_b_rise_ns = $&en_b_rise_ns"
echo "en_b_fall_ns = $&en_b_fall_ns"
echo "skew_on_ns = $&skew_on_ns"
echo "skew_off_ns = $&skew_off_ns"
echo "trim_delay_rise_ns = $&trim_delay_rise_ns"
echo "trim_delay_fall_ns = $&trim_delay_fall_ns"
echo "trim_rise_ns = $&trim_rise_ns"
echo "trim_fall_ns = $&trim_fall_ns"
echo "idd_en0_trim0_na = $&idd_en0_trim0_na"
echo "idd_en1_trim0_na = $&idd_en1_trim0_na"
echo "idd_en0_trim1_na = $&idd_en0_trim1_na"
echo "idd_en1_trim1_na = $&idd_en1_trim1_na"
echo "ramp_en_int_at_1v0_v = $&ramp_int_10"
echo "ramp_en_b_at_1v0_v = $&ramp_b_10"
echo "ramp_en_int_at_1v5_v = $&ramp_int_15"
echo "ramp_en_b_at_1v5_v = $&ramp_b_15"
echo "ramp_en_int_at_2v5_v = $&ramp_int_25"
echo "ramp_en_b_at_2v5_v = $&ramp_b_25"
echo "ramp_en_int_at_end_v = $&ramp_int_end"
echo "ramp_en_b_at_end_v = $&ramp_b_end"
echo "ramp_vdd_end_v = $&ramp_vdd_end"
echo "ramp_en_int_valid_vdd_v = $&ramp_valid"
echo "ramp_en_b_peak_v = $&ramp_peak_b"
echo "ramp_t0_peak_v = $&ramp_peak_t0"
.endc

.end
