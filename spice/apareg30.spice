* ==============================================================================
* apareg30.spice            30 mA regulator top level, open and closed loops
* ==============================================================================
* Leaf blocks come from their own files, which signoff supplies as cells. The
* nets and instance names are those of apareg, so that one set of benches
* probes both.

* ------------------------------------------------------------------------------
* Loops split for the probes
* ------------------------------------------------------------------------------

.subckt apareg30_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN

xlogic  VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 EN_INT EN_B T0 T1 T2 T3  apareg_logic
xbias   VDD VSS EN_INT EN_B VBN VBP                                  apareg_bias
xss     VDD VSS VREF VREF_SS EN_INT EN_B                             apareg_softstart
xamp    VDD VSS AMP_IN VREF_SS OG_AMP LIM VBP VBN EN_INT EN_B        apareg_opamp
xcore   VDD VSS VOUT G FB CS_IN OG_CS VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_AMP  apareg30_core

* Deep n-well of MP, tied to VDD. The tub is taken as three times apareg's
* (3730 um2, 330 um of edge), the size of a 3.9 mm MP, until the core is drawn;
* the 1.95 mm MP as sized needs about half of it. Its p-well junction is about
* 1.0 pF at 1.5 V reverse bias (pw2dn card, tt: 0.248 fF/um2 and 0.274 fF/um),
* all of it standing in here as MIM from VOUT to VDD, as in apareg.
xcpw    VOUT VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xddn    VSS  VDD  sky130_fd_pr__model__parasitic__diode_ps2dn area=4200 perim=340

* Wiring inside the core until it is drawn. G and its coupling to VOUT are
* taken at the pass device's layout target (0.073 fF/um on G, 0.026 fF/um to
* VOUT) over 3.9 mm, twice the width of MP as sized, so they are about twice
* what that target gives; VOUT and FB are apareg_core's extracted figures,
* VOUT's grown with the pass device. Every apareg30 figure is run with these.
cwg     G        VSS  113f
cwgd    G        VDD  70f
cwgs    G        VOUT 100f
cwout   VOUT     VSS  500f
cwff    FB       VOUT 66f
cwfb0   FB       VSS  10f

* Wire-load estimates between blocks, as in apareg.
cwfb    FB       VSS  15f
cwcs    CS_IN    VSS  5f
cwoa    OG_AMP   VSS  15f
cwoc    OG_CS    VSS  15f
cwss    VREF_SS  VSS  15f
cwlim   LIM      VSS  10f
cwen    EN_INT   VSS  30f
cwenb   EN_B     VSS  30f
cwbp    VBP      VSS  15f
cwbn    VBN      VSS  15f
cwt0    T0       VSS  15f
cwt1    T1       VSS  15f
cwt2    T2       VSS  15f
cwt3    T3       VSS  15f

.ends apareg30_open

* ------------------------------------------------------------------------------
* Closed loops
* ------------------------------------------------------------------------------

.subckt apareg30 VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xreg    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB FB OG OG VOUT FB  apareg30_open
.ends apareg30
