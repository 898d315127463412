* model devices: lone kit devices at the regulator's operating point
* Each device is a copy of one unit of the core or op-amp, biased from sources
* at the operating point that small_signal.sp found (op_vout, op_g, op_og,
* op_vdd). Extracted netlists renumber their devices, so device quantities
* come from these copies. benches/model_bench.py sizes the core's copies from
* the simulated core netlist (the parameters mp_w to mbq_ps), so one deck
* serves every variant: MP whole, one unit each of MCS, MCUR, MDN and MUP, and
* the boost's bias legs and diodes whole.

* pass device, body on its source
xmp     d_mp   g_mp   s_mp   s_mp  sky130_fd_pr__nfet_g5v0d10v5 w={mp_w} l={mp_l} nf={mp_nf}
+       ad={mp_ad} as={mp_as} pd={mp_pd} ps={mp_ps}
vmpd    d_mp   0      {op_vdd}
vmps    s_mp   0      {op_vout}
vmpg    g_mp   s_mp   0.9

* one unit of MCS, drain on G
xcs     d_cs   g_cs   0      0     sky130_fd_pr__nfet_g5v0d10v5 w={mcs_w} l={mcs_l} nf={mcs_nf}
+       ad={mcs_ad} as={mcs_as} pd={mcs_pd} ps={mcs_ps}
vcsd    d_cs   0      {op_g}
vcsg    g_cs   0      1.2

* one unit of MCUR, drain on G
xcur    d_cur  g_cur  s_cur  s_cur sky130_fd_pr__pfet_g5v0d10v5 w={mcur_w} l={mcur_l} nf={mcur_nf}
+       ad={mcur_ad} as={mcur_as} pd={mcur_pd} ps={mcur_ps}
vcurs   s_cur  0      {op_vdd}
vcurd   d_cur  0      {op_g}
vcurg   g_cur  0      {op_og}

* gate boost: bias legs on OG, NMOS and PMOS diode and one mirror unit each.
* BP's leg is copied once more (MBS, MBM, MBK), so its current differs from
* BN's by a few per cent.
xbp     bn     g_b    s_b    s_b   sky130_fd_pr__pfet_g5v0d10v5 w={mbp_w} l={mbp_l} nf={mbp_nf}
+       ad={mbp_ad} as={mbp_as} pd={mbp_pd} ps={mbp_ps}
xbn     bn     bn     0      0     sky130_fd_pr__nfet_g5v0d10v5 w={mbn_w} l={mbn_l} nf={mbn_nf}
+       ad={mbn_ad} as={mbn_as} pd={mbn_pd} ps={mbn_ps}
vbs     s_b    0      {op_vdd}
vbg     g_b    0      {op_og}
xbs     bm     g_b    s_m    s_m   sky130_fd_pr__pfet_g5v0d10v5 w={mbs_w} l={mbs_l} nf={mbs_nf}
+       ad={mbs_ad} as={mbs_as} pd={mbs_pd} ps={mbs_ps}
xbm     bm     bm     0      0     sky130_fd_pr__nfet_g5v0d10v5 w={mbm_w} l={mbm_l} nf={mbm_nf}
+       ad={mbm_ad} as={mbm_as} pd={mbm_pd} ps={mbm_ps}
xbk     bp     bm     0      0     sky130_fd_pr__nfet_g5v0d10v5 w={mbk_w} l={mbk_l} nf={mbk_nf}
+       ad={mbk_ad} as={mbk_as} pd={mbk_pd} ps={mbk_ps}
xbq     bp     bp     s_q    s_q   sky130_fd_pr__pfet_g5v0d10v5 w={mbq_w} l={mbq_l} nf={mbq_nf}
+       ad={mbq_ad} as={mbq_as} pd={mbq_pd} ps={mbq_ps}
vbms    s_m    0      {op_vdd}
vbqs    s_q    0      {op_vdd}
xdn     d_dn   g_dn   0      0     sky130_fd_pr__nfet_g5v0d10v5 w={mdn_w} l={mdn_l} nf={mdn_nf}
+       ad={mdn_ad} as={mdn_as} pd={mdn_pd} ps={mdn_ps}
vdnd    d_dn   0      {op_g}
vdng    g_dn   0      0.7
xup     d_up   g_up   s_up   s_up  sky130_fd_pr__pfet_g5v0d10v5 w={mup_w} l={mup_l} nf={mup_nf}
+       ad={mup_ad} as={mup_as} pd={mup_pd} ps={mup_ps}
vups    s_up   0      {op_vdd}
vupd    d_up   0      {op_g}
vupg    g_up   0      {op_vdd - 0.8}

* op-amp Miller capacitor alone
xcc     c_cc   0      sky130_fd_pr__cap_mim_m3_1 w=26 l=26
vcc     c_cc   0      dc 0 ac 1

* op-amp pair, sink and mirror units at 1 uA, biased as in the op-amp: the
* pair's body on its source, the sink's body on VSS and the mirror's on VDD,
* each 0.2 V (1 uA in 200 kOhm) from its source
xpair   0      0      s_pair s_pair sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
ipair   0      s_pair 1u
xsink   d_sink d_sink s_sink 0     sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
isink   0      d_sink 1u
vsinks  s_sink 0      0.2
xmir    d_mir  d_mir  s_mir  b_mir sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
imir    d_mir  0      1u
vmirb   b_mir  0      {op_vdd}
vmirs   b_mir  s_mir  0.2

* op-amp sink and mirror resistors, one unit each, bodies on VSS
xrs     r_s    0      0      sky130_fd_pr__res_high_po w=0.35 l=200
vrs     r_s    0      0.2
xrm     r_m    r_mv   0      sky130_fd_pr__res_high_po w=0.35 l=200
vrmv    r_mv   0      {op_vdd}
vrm     r_mv   r_m    0.2

.control
set num_threads=1
save all @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgs] @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgb]
+ @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[csg] @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cbg]
+ @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgd]
+ @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm]
+ @m.xmir.msky130_fd_pr__pfet_g5v0d10v5[gm]

* pass device: current and gate charge against Vgs. The charge model is not
* reciprocal: G sees cgs + cgb from VOUT, VOUT sees csg + cbg from G, and the
* rest of a gate move couples to the drain.
dc vmpg 0.3 1.5 0.005
let cgs_vout = -(@m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgs] + @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cgb])
let csg_vout = -(@m.xmp.msky130_fd_pr__nfet_g5v0d10v5[csg] + @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[cbg])
wrdata mp.txt -i(vmpd) cgs_vout csg_vout

* MCS and MCUR units against their gate
dc vcsg 0.6 1.8 0.005
wrdata mcs.txt -i(vcsd)
dc vcurg 1.0 3.45 0.005
wrdata mcur.txt i(vcurd)

* boost mirror units against their gate
dc vdng 0.3 1.3 0.005
wrdata mdn.txt -i(vdnd)
dc vupg 1.8 3.45 0.005
wrdata mup.txt i(vupd)

* operating point of the bias leg and the op-amp units
op
let bias_n = -i(vbs)
let bias_bn = v(bn)
let bias_p = -i(vbqs)
let gm_pair = @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_sink = @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_mir = @m.xmir.msky130_fd_pr__pfet_g5v0d10v5[gm]
let r_sink = -0.2 / i(vrs)
let r_mirror = -0.2 / i(vrm)
echo "boost_bias_a = $&bias_n"
echo "boost_bn_v = $&bias_bn"
echo "boost_bias_up_a = $&bias_p"
echo "gm_pair_s = $&gm_pair"
echo "gm_sink_s = $&gm_sink"
echo "gm_mirror_s = $&gm_mir"
echo "r_sink_ohm = $&r_sink"
echo "r_mirror_ohm = $&r_mirror"

* Miller capacitor at 1 MHz
ac lin 1 1meg 1meg
let c_cc = -imag(i(vcc)) / (2 * pi * 1e6)
echo "c_cc_f = $&c_cc"
.endc
.end
