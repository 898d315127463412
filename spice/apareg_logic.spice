* ==============================================================================
* apareg_logic.spice        enable Schmitt trigger and trim buffers
* ==============================================================================
* Every gate is L = 0.5 um. Widths are kept small because nfet off leakage at
* ff_hot sets the power-down current of this block (ff sweep, 85 C, L = 0.5 um,
* Vgs = 0, Vds = 3.45 V: nfet 258 pA/um, pfet 8 pA/um).

.subckt apareg_logic VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 EN_INT EN_B T0 T1 T2 T3

* ------------------------------------------------------------------------------
* EN Schmitt trigger
* ------------------------------------------------------------------------------
* The 0.7 um feedback devices set the thresholds (tt 3.3 V: rising 1.98 V,
* falling 1.41 V). Wider feedback widens the hysteresis, 1 um gives 0.76 V.

xschmitt_p1  schmitt_p  EN         VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ tt sweep, L = 0.5 um: 158 uA/um against nfet 346 uA/um
xschmitt_p2  en_n       EN         schmitt_p  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xschmitt_pf  VSS        en_n       schmitt_p  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ sets falling threshold
xschmitt_n1  schmitt_n  EN         VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xschmitt_n2  en_n       EN         schmitt_n  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xschmitt_nf  VDD        en_n       schmitt_n  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ sets rising threshold

* ------------------------------------------------------------------------------
* EN pre-drivers
* ------------------------------------------------------------------------------
* EN_INT has one more stage than EN_B, but en_p carries the heavier load, so the
* two outputs cross within 0.1 ns of each other at tt.

xen_p_p      en_p       en_n       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xen_p_n      en_p       en_n       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xen_m_p      en_m       en_p       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xen_m_n      en_m       en_p       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* EN_INT and EN_B drivers (0.3 pF each)
* ------------------------------------------------------------------------------

xen_int_p    EN_INT     en_m       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=0.5 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ tt sweep, L = 0.5 um: 790 uA on, 0.3 pF edge 1.6 ns
xen_int_n    EN_INT     en_m       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ tt sweep, L = 0.5 um: 690 uA on
xen_b_p      EN_B       en_p       VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=0.5 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xen_b_n      EN_B       en_p       VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* TRIM buffers (60 fF each)
* ------------------------------------------------------------------------------
* A unit inverter (1 um nfet, 2.5 um pfet) drives 60 fF in about 1.1 ns, so
* both stages use it.

xtrim0_a_p   trim0_n    TRIM0      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim0_a_n   trim0_n    TRIM0      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtrim0_b_p   T0         trim0_n    VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim0_b_n   T0         trim0_n    VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

xtrim1_a_p   trim1_n    TRIM1      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim1_a_n   trim1_n    TRIM1      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtrim1_b_p   T1         trim1_n    VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim1_b_n   T1         trim1_n    VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

xtrim2_a_p   trim2_n    TRIM2      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim2_a_n   trim2_n    TRIM2      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtrim2_b_p   T2         trim2_n    VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim2_b_n   T2         trim2_n    VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

xtrim3_a_p   trim3_n    TRIM3      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim3_a_n   trim3_n    TRIM3      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtrim3_b_p   T3         trim3_n    VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
xtrim3_b_n   T3         trim3_n    VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends apareg_logic
