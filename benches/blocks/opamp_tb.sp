* ==============================================================================
* opamp_tb.sp               slow-loop op-amp block testbench
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/apareg_opamp.spice

.param vdd   = 3.3
.param vcm   = 1.2
.param vlow  = 0.1
.param isink = 3u
.param vid   = 20m

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply  supply 0      {vdd}
rsupply  supply vdd    1

* ------------------------------------------------------------------------------
* Bias stand-ins (1 uA into diode-connected unit devices)
* ------------------------------------------------------------------------------
* The transient copy gets its own bias, switched by its own enable as
* apareg_bias does, so the other copies stay biased.
ibp1     vbp1   0      1u
xbp1     vbp1   vbp1   vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpoff1  vbp1   en1    vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn1     vdd    vbn1   1u
xbn1     vbn1   vbn1   0      0     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnoff1  vbn1   enb1   0      0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

ibp      vbp    0      1u
xbp      vbp    vbp    vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn      vdd    vbn    1u
xbn      vbn    vbn    0      0     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Enables (1 kOhm, 10 ns edges)
* ------------------------------------------------------------------------------
* The transient copy is powered down until 10 us and again after 80 us.
ven1     en1s   0      pwl(0 0 10u 0 10.01u {vdd} 80u {vdd} 80.01u 0)
ren1     en1s   en1    1k
venb1    enb1s  0      pwl(0 {vdd} 10u {vdd} 10.01u 0 80u 0 80.01u {vdd})
renb1    enb1s  enb1   1k
ven      ens    0      {vdd}
ren      ens    en     1k
venb     enbs   0      0
renb     enbs   enb    1k

* ------------------------------------------------------------------------------
* Transient copy: unity-gain follower
* ------------------------------------------------------------------------------
* The pair switches fully within about 0.1 V, so this 1.1 V step slews.
* Slew is taken from the slew copy.
vstep    steps  0      pwl(0 {vcm} 40u {vcm} 40.01u {vlow} 50u {vlow} 50.01u {vcm})
rstep    steps  inp1   10k
rfb1     fbo1   inn1   10k
sfb1     out1   fbo1   0      enb1   swfb
.model swfb sw(vt=-1.65 vh=0.1 ron=1 roff=1e12)
cl1      out1   0      0.15p
isink1   lim1   0      pwl(0 0 60u 0 60.1u {isink} 75u {isink} 75.1u 0)
vidd1    vdd    vdd1   0
x1       vdd1   0      inp1   inn1   out1   lim1   vbp1   vbn1   en1    enb1   apareg_opamp

* INN also biases the second stage's load, and in the regulator it is VREF_SS,
* which the soft-start discharges in power-down. The follower would hold it at
* OUT (VDD), so in power-down the feedback opens and INN is discharged as
* the soft-start does.
sdis1    inn1   0      enb1   0      swdis
.model swdis sw(vt=1.65 vh=0.1 ron=2k roff=1e12)

* ------------------------------------------------------------------------------
* AC copy: loop opened for ac, closed for dc
* ------------------------------------------------------------------------------
vac      acs    0      {vcm} ac 1
rac      acs    inp2   10k
lfb2     out2   fb2    1e9
rfb2     fb2    inn2   10k
cfb2     inn2   0      1
cl2      out2   0      0.15p
x2       vdd    0      inp2   inn2   out2   lim2   vbp    vbn    en     enb    apareg_opamp

* ------------------------------------------------------------------------------
* Slew copy: open loop, inputs swapped between 0.3 V and 1.3 V
* ------------------------------------------------------------------------------
vsa      sas    0      pwl(0 0.3 10u 0.3 10.01u 1.3 30u 1.3 30.01u 0.3)
vsb      sbs    0      pwl(0 1.3 10u 1.3 10.01u 0.3 30u 0.3 30.01u 1.3)
rsa      sas    inp5   10k
rsb      sbs    inn5   10k
cl5      out5   0      0.15p
x5       vdd    0      inp5   inn5   out5   lim5   vbp    vbn    en     enb    apareg_opamp

* ------------------------------------------------------------------------------
* Polarity copies: open loop, +vid and -vid about a swept common mode
* ------------------------------------------------------------------------------
vcmsweep cms    0      {vcm}
vpos     pos    cms    {vid}
vneg     neg    cms    {-vid}
rp3      pos    inp3   10k
rn3      cms    inn3   10k
rp4      neg    inp4   10k
rn4      cms    inn4   10k
cl3      out3   0      0.15p
cl4      out4   0      0.15p
x3       vdd    0      inp3   inn3   out3   lim3   vbp    vbn    en     enb    apareg_opamp
x4       vdd    0      inp4   inn4   out4   lim4   vbp    vbn    en     enb    apareg_opamp

.save out1 inp1 lim1 out2 out3 out4 out5 vdd i(vidd1)

.control
set num_threads=1

* ---- dc gain, gbw and phase margin ----
* A failed meas keeps the value given before it, so every figure starts
* from a sentinel and is printed only when all of its measures succeeded.
ac dec 20 1m 1g
let ph      = 180/pi*cph(v(out2))
let gain_db = -1e30
let gbw     = -1e30
let phu     = -1e30
meas ac gain_db find vdb(out2) at=1m
meas ac gbw     when vdb(out2)=0
meas ac phu     find ph when vdb(out2)=0
if (gain_db > -1e29) & (gbw > -1e29) & (phu > -1e29)
  let gbw_khz = gbw*1e-3
  let pm_deg  = 180 + phu
  echo "gain_db = $&gain_db"
  echo "gbw_khz = $&gbw_khz"
  echo "pm_deg = $&pm_deg"
else
  echo "ac_failed = 1"
end

* ---- polarity over the common-mode range ----
dc vcmsweep 0 1.3 0.02
let split    = v(out3) - v(out4)
let polarity = -1e30
meas dc polarity min split
if polarity > -1e29
  echo "polarity_min_v = $&polarity"
else
  echo "dc_failed = 1"
end

* ---- wake-up, offset, follower step, floor sink, power-down ----
tran 5n 100u
let vdd_v     = -1e30
let idd       = -1e30
let vout_idle = -1e30
let vinp_idle = -1e30
let vout_high = -1e30
let vout_low  = -1e30
let t_dn80    = -1e30
let t_dn20    = -1e30
let t_up20    = -1e30
let t_up80    = -1e30
let vout_sink = -1e30
let ipd       = -1e30
let vout_pd   = -1e30
let vlim_pd   = -1e30
let t_sr_up1  = -1e30
let t_sr_up2  = -1e30
let t_sr_dn1  = -1e30
let t_sr_dn2  = -1e30

meas tran vdd_v     avg v(vdd)   from=35u to=39u
meas tran idd       avg i(vidd1) from=35u to=39u
meas tran vout_idle avg v(out1)  from=35u to=39u
meas tran vinp_idle avg v(inp1)  from=35u to=39u
meas tran vout_high avg v(out1)  from=38u to=40u
meas tran vout_low  avg v(out1)  from=48u to=50u
let v80 = vout_low + 0.8*(vout_high - vout_low)
let v20 = vout_low + 0.2*(vout_high - vout_low)
meas tran t_dn80    when v(out1)=v80 fall=1 td=40u
meas tran t_dn20    when v(out1)=v20 fall=1 td=40u
meas tran t_up20    when v(out1)=v20 rise=1 td=50u
meas tran t_up80    when v(out1)=v80 rise=1 td=50u
meas tran vout_sink avg v(out1)  from=72u to=74u
meas tran ipd       avg i(vidd1) from=95u to=99u
meas tran vout_pd   avg v(out1)  from=95u to=99u
meas tran vlim_pd   avg v(lim1)  from=95u to=99u

* Slew is taken over the working range of the current-source gate,
* from VDD - 1.4 V to VDD - 0.3 V.
let vsr_lo = vdd_v - 1.4
let vsr_hi = vdd_v - 0.3
meas tran t_sr_up1  when v(out5)=vsr_lo rise=1 td=10u
meas tran t_sr_up2  when v(out5)=vsr_hi rise=1 td=10u
meas tran t_sr_dn1  when v(out5)=vsr_hi fall=1 td=30u
meas tran t_sr_dn2  when v(out5)=vsr_lo fall=1 td=30u

let failed = 0
foreach name vdd_v idd vout_idle vinp_idle vout_high vout_low t_dn80 t_dn20 t_up20 t_up80 vout_sink ipd vout_pd vlim_pd t_sr_up1 t_sr_up2 t_sr_dn1 t_sr_dn2
  if $name < -1e29
    let failed = failed + 1
  end
end
if failed > 0
  echo "tran_failed = $&failed"
else
  let idd_ua          = idd*1e6
  let slew_up_vus     = 1.1/(t_sr_up2 - t_sr_up1)*1e-6
  let slew_down_vus   = 1.1/(t_sr_dn2 - t_sr_dn1)*1e-6
  let step_up_vus     = (v80 - v20)/(t_up80 - t_up20)*1e-6
  let step_down_vus   = (v80 - v20)/(t_dn20 - t_dn80)*1e-6
  let offset_mv       = (vout_idle - vinp_idle)*1e3
  let sink_drop_mv    = (vdd_v - vout_sink)*1e3
  let pd_na           = ipd*1e9
  let pd_out_drop_mv  = (vdd_v - vout_pd)*1e3
  let pd_lim_mv       = vlim_pd*1e3
  echo "idd_ua = $&idd_ua"
  echo "slew_up_vus = $&slew_up_vus"
  echo "slew_down_vus = $&slew_down_vus"
  echo "step_up_vus = $&step_up_vus"
  echo "step_down_vus = $&step_down_vus"
  echo "offset_mv = $&offset_mv"
  echo "sink_drop_mv = $&sink_drop_mv"
  echo "pd_na = $&pd_na"
  echo "pd_out_drop_mv = $&pd_out_drop_mv"
  echo "pd_lim_mv = $&pd_lim_mv"
end
.endc

.end
