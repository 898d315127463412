* model pull-up: lone kit devices of the pull-up and of C_G's series resistor
* One unit each of MNU (drain on Q), MNR (diode) and MQO (drain on G), R_F,
* C_VB, R_Z and C_G, sized by benches/model_bench.py from the simulated core
* and biased at the operating point of pull_up_nodes.sp (op_vout, op_g, op_q,
* op_vb, op_vdd).

* MNU unit, body on its source as in the core
xnu     d_nu   g_nu   s_nu   s_nu  sky130_fd_pr__nfet_g5v0d10v5 w={mnu_w} l={mnu_l} nf={mnu_nf}
+       ad={mnu_ad} as={mnu_as} pd={mnu_pd} ps={mnu_ps}
vnus    s_nu   0      {op_vout}
vnud    d_nu   0      {op_q}
vnug    g_nu   s_nu   0.7

* MNR unit as a diode
xnr     d_nr   d_nr   s_nr   s_nr  sky130_fd_pr__nfet_g5v0d10v5 w={mnr_w} l={mnr_l} nf={mnr_nf}
+       ad={mnr_ad} as={mnr_as} pd={mnr_pd} ps={mnr_ps}
vnrs    s_nr   0      {op_vout}
vnrd    d_nr   s_nr   0.7

* MQO unit, drain on G
xqo     d_qo   g_qo   s_qo   s_qo  sky130_fd_pr__pfet_g5v0d10v5 w={mqo_w} l={mqo_l} nf={mqo_nf}
+       ad={mqo_ad} as={mqo_as} pd={mqo_pd} ps={mqo_ps}
vqos    s_qo   0      {op_vdd}
vqod    d_qo   0      {op_g}
vqog    g_qo   0      {op_vdd - 0.8}

* R_F and R_Z with 0.1 V across at their own level, bodies on VSS
xrf     rf_a   rf_b   0      sky130_fd_pr__res_high_po w={rf_w} l={rf_l}
vrfb    rf_b   0      {op_vb}
vrf     rf_a   rf_b   0.1
xrz     rz_a   rz_b   0      sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
vrzb    rz_b   0      {op_g}
vrz     rz_a   rz_b   0.1

* C_VB and C_G at 1 MHz
xcvb    c_vb   0      sky130_fd_pr__cap_mim_m3_1 w={cvb_w} l={cvb_l}
vcvb    c_vb   0      dc 0 ac 1
xcg     c_g    0      sky130_fd_pr__cap_mim_m3_1 w={cg_w} l={cg_l}
vcg     c_g    0      dc 0 ac 1

.control
set num_threads=1

* units against their gate
dc vnug 0.2 1.6 0.005
wrdata mnu.txt -i(vnud)
dc vnrd 0.2 1.6 0.005
wrdata mnr.txt -i(vnrd)
dc vqog 1.2 3.45 0.005
wrdata mqo.txt i(vqod)

op
let r_f = -0.1 / i(vrf)
let r_z = -0.1 / i(vrz)
echo "r_f_ohm = $&r_f"
echo "r_z_ohm = $&r_z"

ac lin 1 1meg 1meg
let c_vb = -imag(i(vcvb)) / (2 * pi * 1e6)
let c_g = -imag(i(vcg)) / (2 * pi * 1e6)
echo "c_vb_f = $&c_vb"
echo "c_g_f = $&c_g"
.endc
.end
