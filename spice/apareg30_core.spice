* ==============================================================================
* apareg30_core.spice       fast-loop core for 30 mA
* ==============================================================================
* Starting point only: apareg_core with MP three times as wide and MCS and
* MCUR doubled. The comments below are still apareg_core's.

.subckt apareg30_core VDD VSS VOUT G FB CS_IN OG VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_PUSH

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* Isolated p-well over deep n-well, body on VOUT. 56 fingers of 23.2 um: at
* ss_cold and 10 mA (7.7 uA/um) Vgs is about 1.10 V (L = 0.5 um table), so G
* sits about 0.2 V under 3.15 V. Narrower than 1.8 mm to cut Cgs, which the
* load step must charge.
xmp     VDD    G      VOUT   VOUT  sky130_fd_pr__nfet_g5v0d10v5 w=3897.6 l=0.5 nf=168
+       ad=1130 as=1130 pd=7891 ps=7891

* ------------------------------------------------------------------------------
* Common-source stage and current source
* ------------------------------------------------------------------------------
* MCS at Vgs = 1.2 V: 4.16 uA/um, gm/ID 4.6 (tt, L = 2 um), so 8.4 um gives
* 35 uA and 161 uS. The spread of ID/W at 1.2 V is only 3.2 to 5.0 uA/um from
* ss_cold to ff_hot. Units of 2.1 um rather than 2.25 um save about 3.3 uA in
* MCS, MCUR, the floor's copy and the boost. Narrower units pull the fast
* loop's crossover at ff_hot under three times the slow loop's and cost supply
* rejection at 1 MHz (doc/failures.rst, section 24). Four unit instances,
* because the kit's threshold term follows the width of an instance and the
* floor replica is one unit.
xmcs1   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs2   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs3   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs4   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs5   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs6   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs7   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs8   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78

* MCUR at gm/ID 10: 0.29 uA/um, gm/gds 160, vdsat 0.16 V (tt, L = 2 um). L = 2 um
* keeps its ro near 0.5 MOhm for a fast-loop DC gain of about 40. Five units of
* 24.3 um (0.29 uA/um at 35 uA), the floor's copy being one of them.
xmcur1  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur2  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur3  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur4  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur5  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur6  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur7  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur8  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur9  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmcur10 G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2

* ------------------------------------------------------------------------------
* Gate capacitance, power-down pull-down, bleed
* ------------------------------------------------------------------------------
* 0.35 pF of MIM. The gate boost below damps the gate and output nodes, so C_G
* only adds to the devices' own capacitance on G; more of it slows G on a
* release.
xcg     G      VSS           sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xmpd    G      EN_B   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
* 13.0 kOhm (138 uA at 1.8 V): 230 ohm/um plus 278 ohm of heads at w = 1.41 um (tt).
* The bleed also sets MP's gm at no load, which bounds the load capacitance,
* so it gave only 5.5 uA to the quiescent budget (doc/failures.rst, section 24).
xrbl    VOUT   VSS    VSS    sky130_fd_pr__res_high_po w=1.41 l=55.2

* ------------------------------------------------------------------------------
* Gate boost
* ------------------------------------------------------------------------------
* Two small class-AB drivers on G whose gates BN and BP sit on diodes and are
* coupled to the output by MIM capacitors on VOUT_AC (VOUT, split only for the
* loop probe). At DC the boost is a constant few uA. Below the diodes' corners
* (about 5 MHz) the capacitor current flows into the diodes and is copied four
* times into G, about 4 pF from VOUT to G; above them the output moves the
* gates directly. A rise turns MDN on, exponentially for large steps, and MUP
* off, a fall the reverse. The boost closes
* a local loop from VOUT to G around MP that damps the gate and output poles,
* and its large-signal current speeds G on a release and on a load step.
* Both bias legs copy MCUR through OG, so the boost comes up with MCUR on a
* wake-up and never pushes G while MCUR is off.

* pull-down side: 4 x 1.1 uA at rest (tt)
xmbp    BN     OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn    BN     BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn1   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn    BN     VOUT_AC       sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* pull-up side: BM mirrors the bias into the PMOS diode on BP
xmbs    BM     OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbm    BM     BM     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbk    BP     BM     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbq    BP     BP     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup1   G      BP     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup2   G      BP     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup3   G      BP     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup4   G      BP     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_BP of 0.13 pF raises BP's diode corner, so MUP follows VDD less: with
* 0.39 pF it carried 10 uA/V of the supply into G at 1 MHz (psrr), for about
* 7 mV less undershoot at ss, 85 C, 3.15 V.
xcbp    BP     VOUT_AC       sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------------------
* OG floor
* ------------------------------------------------------------------------------
* MSN is one unit of MCUR (1/5), cascoded by MSC from the divider tap CAS so
* that its drain follows G and it sees about the Vsd of MCUR. MYS is one unit
* of MCS (1/4) at VREF_SS. While MSN carries less than MYS can sink, Y sits
* near VSS and the clamp is off. Above 5/4 = 1.25 times what MCS draws at
* VREF_SS the excess flows into MYD, and MXC sinks 2/5 of it from the op-amp's
* first-stage output, which stops the Miller capacitor charging, while MXP
* pushes as much into OG directly (OG_PUSH, joined to OG above the core so
* that the OG probe breaks the floor's loops too). The push needs no op-amp
* bias, so the floor also holds on a supply ramp with EN high, when the
* op-amp's input stage has no headroom yet. The ratio bounds FB at
* VREF_SS + Vov(MCS)(sqrt(1.25) - 1), about 50 mV.
* MYD is five units against one of MXN and two of MXC and MXP, because with one
* unit the floor's own loop crossed near 16 MHz with no margin (floor_loop).
xmsn    D      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmsc    Y      CAS    D      D     sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=1 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
xmys    Y      VREF_SS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmyd1   Y      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyd2   Y      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyd3   Y      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyd4   Y      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyd5   Y      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxc1   LIM    Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxc2   LIM    Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn    P      Y      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxd    P      P      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxp1   OG_PUSH P      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxp2   OG_PUSH P      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Divider, 2.857 kOhm units
* ------------------------------------------------------------------------------
* Unit: res_high_po w = 1.41 um, l = 11.2 um. Upper leg 21 units (60 kOhm) with
* the cascode tap CAS 16 units below VOUT (0.74 VOUT, which keeps the drain of
* MSN under G at every load and on a supply ramp), lower leg 35 units (100 kOhm) plus
* the trim segments of 8, 4, 2 and 1 units at the grounded end. A set trim bit
* shorts its segment, so a higher code raises VOUT. Code 8 leaves 7 units in
* (42 units, 120 kOhm) and gives 1.800 V from 1.200 V.
* C_ff of 1.5 pF, several times the tap's own capacitance, cancels the divider
* pole and lifts the fast loop's feedback towards 1 above a few MHz, which cut
* both the undershoot and the release peak (load_step, tt).
xcff    FB     VOUT          sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

xru1    VOUT   du1    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru2    du1    du2    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru3    du2    du3    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru4    du3    du4    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru5    du4    du5    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru6    du5    du6    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2

xru7    du6    du7    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru8    du7    du8    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru9    du8    du9    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru10   du9    du10   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru11   du10   du11   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xru12   du11   du12   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2

xrc7    du12   dc7    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc8    dc7    dc8    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc9    dc8    dc9    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc10   dc9    CAS    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc11   CAS    dc11   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc12   dc11   dc12   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc13   dc12   dc13   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc14   dc13   dc14   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrc15   dc14   FB     VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2

xrl1    FB     dl1    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl2    dl1    dl2    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl3    dl2    dl3    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl4    dl3    dl4    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl5    dl4    dl5    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl6    dl5    dl6    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl7    dl6    dl7    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl8    dl7    dl8    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl9    dl8    dl9    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl10   dl9    dl10   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl11   dl10   dl11   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl12   dl11   dl12   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl13   dl12   dl13   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl14   dl13   dl14   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl15   dl14   dl15   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl16   dl15   dl16   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl17   dl16   dl17   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl18   dl17   dl18   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl19   dl18   dl19   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl20   dl19   dl20   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl21   dl20   dl21   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl22   dl21   dl22   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl23   dl22   dl23   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl24   dl23   dl24   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl25   dl24   dl25   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl26   dl25   dl26   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl27   dl26   dl27   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl28   dl27   dl28   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl29   dl28   dl29   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl30   dl29   dl30   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl31   dl30   dl31   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl32   dl31   dl32   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl33   dl32   dl33   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl34   dl33   dl34   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrl35   dl34   NT3    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2

* ------------------------------------------------------------------------------
* Trim segments and switches
* ------------------------------------------------------------------------------
* At the grounded end every switch sees Vgs above 2.5 V at ss_cold. 20 um gives
* about 200 ohm, which moves VOUT by -0.06 % a closed switch.
xrt3a   NT3    dt3a   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3b   dt3a   dt3b   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3c   dt3b   dt3c   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3d   dt3c   dt3d   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3e   dt3d   dt3e   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3f   dt3e   dt3f   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3g   dt3f   dt3g   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt3h   dt3g   NT2    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xsw3    NT3    T3     NT2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+       ad=5.8 as=5.8 pd=41.2 ps=41.2

xrt2a   NT2    dt2a   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt2b   dt2a   dt2b   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt2c   dt2b   dt2c   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt2d   dt2c   NT1    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xsw2    NT2    T2     NT1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+       ad=5.8 as=5.8 pd=41.2 ps=41.2

xrt1a   NT1    dt1a   VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xrt1b   dt1a   NT0    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xsw1    NT1    T1     NT0    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+       ad=5.8 as=5.8 pd=41.2 ps=41.2

xrt0a   NT0    VSS    VSS    sky130_fd_pr__res_high_po w=1.41 l=11.2
xsw0    NT0    T0     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+       ad=5.8 as=5.8 pd=41.2 ps=41.2

.ends apareg30_core
