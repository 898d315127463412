* ==============================================================================
* apareg.spice              regulator top level, open and closed loops
* ==============================================================================
* Leaf blocks come from their own files, which signoff supplies as cells.

* ------------------------------------------------------------------------------
* Loops split for the probes
* ------------------------------------------------------------------------------
* FB is the divider tap, CS_IN the gate of MCS and AMP_IN the op-amp's
* non-inverting input; OG_AMP is the op-amp output, with the floor's push, and
* OG_CS the gate of MCUR; VOUT_AC is the output as the gate boost's capacitors
* see it. apareg joins each group. A probe between FB and CS_IN with AMP_IN on
* CS_IN breaks the fast and slow loops together (the whole loop).

.subckt apareg_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN

xlogic  VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 EN_INT EN_B T0 T1 T2 T3  apareg_logic
xbias   VDD VSS EN_INT EN_B VBN VBP                                  apareg_bias
xss     VDD VSS VREF VREF_SS EN_INT EN_B                             apareg_softstart
xamp    VDD VSS AMP_IN VREF_SS OG_AMP LIM VBP VBN EN_INT EN_B        apareg_opamp
xcore   VDD VSS VOUT G FB CS_IN OG_CS VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_AMP  apareg_core

* Deep n-well of MP, tied to VDD. They stay here so that an extracted core
* keeps them. The DNW to substrate junction (49.4 x 28.3 um as drawn) is the
* kit's ps2dn diode. The p-well junction (47.3 x 26.3 um, 147 um of edge) is
* about 349 fF at 1.5 V reverse bias (pw2dn card, tt); Magic extracts 149 fF of
* it as p-well over DNW (120 aF/um2), so the remaining 200 fF stands in here as
* MIM from VOUT to VDD. The kit's pw2dn diode itself gives ngspice a false
* operating point in this circuit with EN low.
xcpw    VOUT VDD  sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xddn    VSS  VDD  sky130_fd_pr__model__parasitic__diode_ps2dn area=1398 perim=155

* Wire-load estimates between blocks, from about 0.1 fF/um of metal 2 over
* the routes planned for the macro (100 to 300 um each). G lies wholly inside
* the drawn core, whose extraction carries its wiring.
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

.ends apareg_open

* ------------------------------------------------------------------------------
* Closed loops
* ------------------------------------------------------------------------------

.subckt apareg VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xreg    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB FB OG OG VOUT FB  apareg_open
.ends apareg
