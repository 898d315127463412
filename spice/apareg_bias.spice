* ==============================================================================
* apareg_bias.spice         beta-multiplier bias with start-up
* ==============================================================================

.subckt apareg_bias VDD VSS EN_INT EN_B VBN VBP

* ---- nmos diode, VBN ----------------------------------------------------------
* Unit nfet w=2 l=2 at 1 uA: vgs 0.92 V, gm/ID 12 /V (tt sweep, L = 2 um).
* Two units at 1 uA each, so VBN is exactly the diode voltage of one unit.
xndiode0              VBN        VBN        VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xndiode1              VBN        VBN        VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- nmos ratio side, K = 8 ---------------------------------------------------
* 16 units at 0.125 uA each: vgs 0.78 V, gm/ID 18 /V (tt sweep, L = 2 um). The 8x
* density step leaves about 97 mV across the resistor.
xnratio0              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio1              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio2              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio3              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio4              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio5              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio6              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio7              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio8              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio9              VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio10             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio11             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio12             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio13             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio14             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnratio15             VBP        VBN        degen      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- degeneration resistor ----------------------------------------------------
* About 49 kOhm of high_po (330 ohm/sq with heads) sets 2 uA in each branch.
* Branches of 2 uA rather than 4 uA save 4 uA, and every copy keeps its 1 uA
* unit.
xdegeneration         degen      VSS        VSS        sky130_fd_pr__res_high_po w=1.41 l=209

* ---- pmos mirror --------------------------------------------------------------
* Unit pfet w=2 l=2 at 1 uA: vsg 1.19 V, gm/ID 8 /V, vdsat 0.21 V (tt sweep,
* L = 2 um).
* Above 2 V of vsd the unit's current climbs steeply (1.8 uA at 3.3 V), so
* the mirror is cascoded and both sides are held near 0.6 V of vsd.
xpmirror_a0           mirror_a   VBP        VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpmirror_a1           mirror_a   VBP        VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpmirror_b0           mirror_b   VBP        VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpmirror_b1           mirror_b   VBP        VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- pmos cascodes ------------------------------------------------------------
* One cascode per side at 2 uA, about 0.6 V of vsd against a vdsat of 0.22 V.
xpcascode_a           VBP        vcas       mirror_a   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   nf=2 ad=1.16  as=1.16  pd=9.16  ps=9.16
xpcascode_b           VBN        vcas       mirror_b   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   nf=2 ad=1.16  as=1.16  pd=9.16  ps=9.16

* ---- cascode bias -------------------------------------------------------------
* Narrow long diode at 1 uA: vsg 1.97 V, gm/ID 1.8 /V (tt sweep, L = 8 um). This
* leaves about 0.6 V on the mirror and 0.6 V on the cascode.
xcascode_diode        vcas       vcas       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=8   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xcascode_sink         vcas       VBN        VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- start-up -----------------------------------------------------------------
* The injector feeds VBN until a cascoded copy of the mirror pulls the sense node
* high. Nothing pulls that node down while enabled, so the leg draws no current
* once started. It is reset low in power-down to arm the next start.
* The 50 fF hold capacitor keeps the sense node low during a fast supply ramp,
* where the pfet junctions to VDD would otherwise couple it high and disarm
* the injector before the core has started.
* Injector pfets w=0.42 l=1.5 fully on: 16 uA at 1 V of vsd (tt, L = 1.5 um).
* The restart after a 100 ns EN-low pulse races the soft-start, so the kick is
* set between two failures (wakeup, one of 10 mismatch samples): with 24 uA
* VBN overshot to 1.22 V and the output peaked at 1.93 V (ss_cold), with 12 uA
* the bias started late and the output peaked at 2.03 V (ss, -40 C, low
* passives).
xstart_enable         start_feed EN_B       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstart_inject         VBN        started    start_feed VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstart_sense          sense      VBP        VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xstart_cascode        started    vcas       sense      VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xstart_reset          started    EN_B       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstart_hold           started    VSS                         sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- power-down clamps --------------------------------------------------------
* On resistance 7 kOhm (pfet) and 2.3 kOhm (nfet) (tt sweep, L = 0.5 um).
xoff_vbp              VBP        EN_INT     VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoff_vbn              VBN        EN_B       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends apareg_bias
