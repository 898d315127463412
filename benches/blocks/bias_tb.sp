* ==============================================================================
* bias_tb.sp                apareg_bias start-up, currents, power-down
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/apareg_bias.spice

.param vdd=3.3

* ---- unit loads ---------------------------------------------------------------
* Four unit devices on each of VBP and VBN, drains tied. Each group drains
* through an ammeter into 375 kOhm, so each unit sees about 1.5 V as in the
* op-amp. At the opposite rail the unit pfet would read far high.
.subckt unit_loads LOAD VSS VBN VBP PDRAIN NDRAIN
xp0  PDRAIN  VBP  LOAD  LOAD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1  PDRAIN  VBP  LOAD  LOAD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2  PDRAIN  VBP  LOAD  LOAD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3  PDRAIN  VBP  LOAD  LOAD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0  NDRAIN  VBN  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1  NDRAIN  VBN  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  NDRAIN  VBN  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3  NDRAIN  VBN  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit_loads

* ---- EN rising on a settled supply --------------------------------------------
* Supply up in 1 us with EN low, EN high at 30 us, low at 80 us, high at 100 us.
vsup_en   sup_en   0  pwl(0 0 1u {vdd})
rsup_en   sup_en   vdd_en  10
vload_en  vdd_en   load_en 0
ven_int   en_int_src  0  pwl(0 0 30u 0 30.01u {vdd} 80u {vdd} 80.01u 0 100u 0 100.01u {vdd})
ven_b     en_b_src    0  pwl(0 0 1u {vdd} 30u {vdd} 30.01u 0 80u 0 80.01u {vdd} 100u {vdd} 100.01u 0)
ren_int   en_int_src  en_int_en  1k
ren_b     en_b_src    en_b_en    1k
xbias_en  vdd_en 0 en_int_en en_b_en vbn_en vbp_en apareg_bias
xload_en  load_en 0 vbn_en vbp_en pdrain_en ndrain_en unit_loads
vpunit_en     pdrain_en     pres_en       0
rpunit_en     pres_en       0             375k
vnunit_en     nres_en       ndrain_en     0
rnunit_en     load_en       nres_en       375k

* ---- supply ramp in 10 us with EN high ----------------------------------------
vsup_fast   sup_fast  0  pwl(0 0 10u {vdd})
rsup_fast   sup_fast  vdd_fast  10
ren_int_fast  vdd_fast  en_int_fast  1k
ren_b_fast    en_b_fast 0            1k
xbias_fast  vdd_fast 0 en_int_fast en_b_fast vbn_fast vbp_fast apareg_bias
xload_fast  vdd_fast 0 vbn_fast vbp_fast pdrain_fast ndrain_fast unit_loads
vpunit_fast   pdrain_fast   pres_fast     0
rpunit_fast   pres_fast     0             375k
vnunit_fast   nres_fast     ndrain_fast   0
rnunit_fast   vdd_fast      nres_fast     375k

* ---- supply ramp in 1 ms with EN high -----------------------------------------
vsup_slow   sup_slow  0  pwl(0 0 1m {vdd})
rsup_slow   sup_slow  vdd_slow  10
ren_int_slow  vdd_slow  en_int_slow  1k
ren_b_slow    en_b_slow 0            1k
xbias_slow  vdd_slow 0 en_int_slow en_b_slow vbn_slow vbp_slow apareg_bias
xload_slow  vdd_slow 0 vbn_slow vbp_slow pdrain_slow ndrain_slow unit_loads
vpunit_slow   pdrain_slow   pres_slow     0
rpunit_slow   pres_slow     0             375k
vnunit_slow   nres_slow     ndrain_slow   0
rnunit_slow   vdd_slow      nres_slow     375k

.save i(vsup_en) i(vload_en) i(vpunit_en) i(vnunit_en)
.save i(vpunit_fast) i(vnunit_fast) i(vpunit_slow) i(vnunit_slow)
.save @m.xbias_en.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xbias_fast.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xbias_slow.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
tran 10n 1.1m 0 0.2u uic

* ---- derived waveforms ----------------------------------------------------------
let ibias       = -i(vsup_en) - i(vload_en)
let unit_p      = i(vpunit_en)/4
let unit_n      = i(vnunit_en)/4
let istart_en   = abs(@m.xbias_en.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id])
let istart_fast = abs(@m.xbias_fast.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id])
let istart_slow = abs(@m.xbias_slow.xstart_inject.msky130_fd_pr__pfet_g5v0d10v5[id])

* ---- settled currents -----------------------------------------------------------
* Every measure is preset to -1 because a failed one keeps its old value.
let i_powerdown = -1
let i_enabled = -1
let i_unit_p = -1
let i_unit_n = -1
let i_leg = -1
meas tran i_powerdown  avg ibias      from=25u to=29u
meas tran i_enabled    avg ibias      from=60u to=70u
meas tran i_unit_p     avg unit_p     from=60u to=70u
meas tran i_unit_n     avg unit_n     from=60u to=70u
meas tran i_leg        avg istart_en  from=60u to=70u

* ---- start time after EN rising -----------------------------------------------
let ratio_p = unit_p/i_unit_p
let ratio_n = unit_n/i_unit_n
let t_p1 = -1
let t_n1 = -1
let t_p2 = -1
let t_n2 = -1
let peak1 = -1
let peak2 = -1
let t_high = -1
let t_low = -1
meas tran t_p1 when ratio_p=0.9 rise=1 from=30.005u to=79u
meas tran t_n1 when ratio_n=0.9 rise=1 from=30.005u to=79u
meas tran t_p2 when ratio_p=0.9 rise=1 from=100.005u to=110u
meas tran t_n2 when ratio_n=0.9 rise=1 from=100.005u to=110u
meas tran peak1  max  ratio_p      from=30u to=79u
meas tran peak2  max  ratio_p      from=100u to=110u
meas tran t_high when ratio_p=1.05 fall=last from=30.005u to=79u
meas tran t_low  when ratio_p=0.95 rise=last from=30.005u to=79u
let t_start1 = -1
let t_start2 = -1
if t_p1 gt 0 and t_n1 gt 0
  let t_start1 = t_p1 - 30.005u
  if t_n1 gt t_p1
    let t_start1 = t_n1 - 30.005u
  end
end
if t_p2 gt 0 and t_n2 gt 0
  let t_start2 = t_p2 - 100.005u
  if t_n2 gt t_p2
    let t_start2 = t_n2 - 100.005u
  end
end
let t_settle = t_low
if t_high gt t_low
  let t_settle = t_high
end
if t_settle gt 0
  let t_settle = t_settle - 30.005u
end

* Failed times are printed as -1.
let start_ns = -1
let restart_ns = -1
let settle_ns = -1
if t_start1 gt 0
  let start_ns = t_start1*1e9
end
if t_start2 gt 0
  let restart_ns = t_start2*1e9
end
if t_settle gt 0
  let settle_ns = t_settle*1e9
end

* ---- supply ramps with EN high --------------------------------------------------
let i_fast_p = -1
let i_fast_n = -1
let i_slow_p = -1
let i_slow_n = -1
meas tran i_fast_p avg i(vpunit_fast) from=60u to=70u
meas tran i_fast_n avg i(vnunit_fast) from=60u to=70u
meas tran i_slow_p avg i(vpunit_slow) from=1.05m to=1.1m
meas tran i_slow_n avg i(vnunit_slow) from=1.05m to=1.1m

* ---- start-up leg peaks ---------------------------------------------------------
let peak_en = -1
let peak_fast = -1
let peak_slow = -1
meas tran peak_en   max istart_en   from=0 to=110u
meas tran peak_fast max istart_fast from=0 to=70u
meas tran peak_slow max istart_slow from=0 to=1.1m

* ---- figures --------------------------------------------------------------------
* A start counts when every unit current settles between 0.5 and 2 uA.
let group_low  = 4*0.5e-6
let group_high = 4*2e-6
let started_en   = i_unit_p gt 0.5e-6 and i_unit_p lt 2e-6 and i_unit_n gt 0.5e-6 and i_unit_n lt 2e-6 and t_start1 gt 0 and t_start2 gt 0
let started_fast = i_fast_p gt group_low and i_fast_p lt group_high and i_fast_n gt group_low and i_fast_n lt group_high
let started_slow = i_slow_p gt group_low and i_slow_p lt group_high and i_slow_n gt group_low and i_slow_n lt group_high
let started_all  = started_en and started_fast and started_slow
let leg_peak = peak_en
if peak_fast gt leg_peak
  let leg_peak = peak_fast
end
if peak_slow gt leg_peak
  let leg_peak = peak_slow
end
let unit_peak = peak1
if peak2 gt unit_peak
  let unit_peak = peak2
end

let supply_ua = i_enabled*1e6
let unit_vbp_ua = i_unit_p*1e6
let unit_vbn_ua = i_unit_n*1e6
let powerdown_ua = i_powerdown*1e6
let startup_peak_ua = leg_peak*1e6
let startup_settled_ua = i_leg*1e6
echo "supply_ua = $&supply_ua"
echo "unit_vbp_ua = $&unit_vbp_ua"
echo "unit_vbn_ua = $&unit_vbn_ua"
echo "start_ns = $&start_ns"
echo "restart_ns = $&restart_ns"
echo "settle_5pct_ns = $&settle_ns"
echo "unit_peak_ratio = $&unit_peak"
echo "started_en = $&started_en"
echo "started_ramp_10us = $&started_fast"
echo "started_ramp_1ms = $&started_slow"
echo "started = $&started_all"
echo "powerdown_ua = $&powerdown_ua"
echo "startup_peak_ua = $&startup_peak_ua"
echo "startup_settled_ua = $&startup_settled_ua"
.endc
.end
