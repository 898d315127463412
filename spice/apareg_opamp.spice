* ==============================================================================
* apareg_opamp.spice        slow-loop Miller op-amp, output referenced to VDD
* ==============================================================================

.subckt apareg_opamp VDD VSS INP INN OUT LIM VBP VBN EN_INT EN_B

* The second stage has its source on VDD and the Miller capacitor comes from
* the first-stage output LIM, which a mirror on VDD loads. Above the first
* stage's pole both LIM and OUT therefore follow VDD, and MCUR, whose gate is
* OUT, keeps its source-gate voltage while the supply moves.

* ---- tail ----
xtail1  TAIL  VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit, 1 uA
xtail2  TAIL  VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ vdsat 0.21 V (tt sweep, L = 2 um)

* ---- input pair, bodies on the tail ----
* Not degenerated: gm about 11 uS a side puts the slow loop's crossover near
* 2 MHz, so the loop still corrects the output against supply ripple at 1 MHz
* (psrr). Its source sits 1.2 to 1.3 V above the inputs and the fold nodes
* near 1.2 V, so the pair leaves saturation for inputs under about 0.2 V;
* that early in a wake-up the floor holds the output.
xinp    FP    INP    TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ gm/ID about 11 at 1 uA (tt, L = 4 um)
xinn    FN    INN    TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 32 um2, 50 fF on FB, sigma 3 mV

* ---- folding sinks, 2 x 1 uA a side ----
* Each unit sits on 200 kOhm, which cuts its gm to 3.6 uS, so a unit's
* threshold mismatch moves the output current by under 4 nA (0.3 mV at the
* input).
xsp1    FP    VSN    RSP1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xsp2    FP    VSN    RSP2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xsn1    FN    VSN    RSN1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xsn2    FN    VSN    RSN2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xrsp1   RSP1  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200                                                 $ 200 kOhm
xrsp2   RSP2  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200
xrsn1   RSN1  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200
xrsn2   RSN2  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200

* ---- cascodes, 1 uA each ----
* The cascode under INP drives LIM, so FB rising pulls LIM down, turns the
* second stage on and raises OG, as the floor's sink on LIM does.
xcasp   LIM   VCN    FP    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ gm/ID 18, vdsat 0.07 V (tt, L = 1 um)
xcasn   M     VCN    FN    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- mirror on VDD, 200 kOhm each ----
* Degenerated like the sinks. The diode node sits 1.6 V under VDD at ss_cold,
* which leaves the cascode under it 0.36 V.
xmird   M     M      RMD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmiro   LIM   M      RMO   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrmd    RMD   VDD    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200
xrmo    RMO   VDD    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200

* ---- sink and cascode bias, 1 uA stacked ----
* The top diode matches the cascodes, so the fold nodes sit at VSN, 1.18 to
* 1.20 V (tt, ss_cold).
xbref   VCN   VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbtop   VCN   VCN    VSN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xbdio   VSN   VSN    RB    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xrb     RB    VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200

* ---- second stage, source on VDD, 8 uA ----
* gm about 75 uS against about 80 fF from OG to VSS and G keeps OG on VDD at
* 1 MHz (psrr). Most of the load's gate is INN (VREF_SS), a clean 1.2 V on
* VSS biased as MCS and the floor's replica are. Until VREF_SS passes MCS's
* threshold the other three units alone pull OG down, and together they must
* outweigh the first stage's full output current of two sink units. Otherwise
* LIM, with xcs off, passes that current through Cc into OG, OG stalls, LIM
* winds up and the output overshoots as VREF_SS comes up (doc/failures.rst,
* sections 20 and 33). One unit sits on VBN, which runs as soon as the bias
* does. The other two sit on VSN behind 200 kOhm like the folding sinks, so
* the supply ripple on VSN moves them far less than VBN's (-35 dB at 1 MHz)
* moves a plain unit. They are 2/2 um rather than the sinks' 8/8 um, because
* their gates load VSN, which must come up fast after EN.
xcs     OUT   LIM    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24   l=2   nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ gm/ID 9.6 at 0.33 uA/um (tt, L = 2 um)
xload   OUT   INN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2   nf=1 ad=0.363 as=0.363 pd=3.08  ps=3.08  $ 4.07 uA/um at 1.2 V, 3.3 to 4.7 over corners
xloadb  OUT   VBN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit of the bias's 1 uA
xloads1 OUT   VSN    RLS1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 1 uA, as a folding sink
xloads2 OUT   VSN    RLS2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrls1   RLS1  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200
xrls2   RLS2  VSS    VSS   sky130_fd_pr__res_high_po    w=0.35 l=200

* ---- compensation ----
* Rz, about 2.5 times 1/gm of xcs, puts the Miller zero in the left half
* plane near 3.5 MHz; its phase holds the slow loop's margin at ff_hot,
* where the loop crosses near 2.5 MHz. A larger Rz lifts OG's impedance, and
* the floor's loop, which pushes into OG, crosses higher; a smaller one lets OG
* follow VDD less well at 1 MHz. Rz and Cc were swept together against
* pm_slow, pm_floor (down to 36 deg at ff_hot_highr with 40 kOhm) and
* psrr_1meg (doc/failures.rst, sections 17 and 20).
xrz     LIM   CZ     VSS   sky130_fd_pr__res_high_po    w=0.69 l=72                                                 $ 34 kOhm
xcc     CZ    OUT    sky130_fd_pr__cap_mim_m3_1         w=26   l=26                                                 $ 1.35 pF

* ---- power-down ----
* LIM is held at VDD with OUT, so the Miller capacitor keeps about its
* running voltage and a wake-up does not have to recharge it. The tail is
* grounded, because a floating tail keeps discharging through the pair and
* the gate capacitance for milliseconds.
xpdo    OUT   EN_INT VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpda    LIM   EN_INT VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdt    TAIL  EN_B   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdc    VCN   EN_B   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends apareg_opamp
