* ==============================================================================
* apareg30_core.spice       30 mA fast-loop core and pull-up
* ==============================================================================

.subckt apareg30_core VDD VSS VOUT G FB CS_IN OG VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_PUSH

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* Isolated p-well over deep n-well, body on VOUT. 84 fingers of 23.2 um. The
* undershoot is set in the first 5 to 10 ns of the step, while MP's Vgs rises
* in weak inversion and Cgs drags G down, so MP is as narrow as the headroom
* allows: at ss_cold and 30 mA (15.4 uA/um) G stays 30 mV further below VDD
* than MCUR's vdsat (headroom). Each 8 fingers less saves about 3 mV of
* undershoot and 12 mV of headroom.
xmp     VDD    G      VOUT   VOUT  sky130_fd_pr__nfet_g5v0d10v5 w=1948.8 l=0.5 nf=84
+       ad=565 as=565 pd=3922 ps=3922

* ------------------------------------------------------------------------------
* Common-source stage and current source
* ------------------------------------------------------------------------------
* MCS as in apareg, 10 units of 2.1 um at VREF (about 87 uA, 400 uS at tt).
* Two more units cost 17 uA and gave no undershoot back (MCS's gm/ID is fixed
* near 4.6 at a 1.2 V gate).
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
xmcs9   G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78
xmcs10  G      CS_IN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 nf=1
+       ad=0.609 as=0.609 pd=4.78 ps=4.78

* MCUR in apareg's units of 24.3 um at gm/ID 10, 13 of them. The pull-ups in
* parallel with it (MUP, the mirror MQO) lose their drain voltage near full load,
* so MCUR carries their share there.
xmcur1  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur2  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur3  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur4  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur5  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur6  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur7  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur8  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur9  G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur10 G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur11 G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur12 G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18
xmcur13 G      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.047 as=7.047 pd=49.18 ps=49.18

* ------------------------------------------------------------------------------
* Gate capacitance, power-down pull-down, bleed
* ------------------------------------------------------------------------------
* 1.57 pF of MIM behind 2.6 kOhm. C_G damps the local loops at VOUT_AC at no
* load (61 deg at ff_hot with 1.15 pF, 67 deg with 1.57 pF); its resistor lets
* G move ahead of C_G above 40 MHz.
xcg     GC     VSS           sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrz     G      GC     VSS    sky130_fd_pr__res_high_po w=1.41 l=10
xmpd    G      EN_B   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
* 22.1 kOhm (81 uA at 1.8 V). The bleed sets MP's no-load current, from which
* the step must raise Vgs, so it is the quiescent current that buys the most
* undershoot (doubling it gives about 25 mV at ff_hot), and the budget's
* remainder goes here.
xrbl    VOUT   VSS    VSS    sky130_fd_pr__res_high_po w=1.41 l=95

* ------------------------------------------------------------------------------
* Gate boost
* ------------------------------------------------------------------------------
* As in apareg_core, both bias legs copying MCUR through OG. The pull-down has
* four times the width on a diode of four units, so its rest current is
* apareg's and a release drives G down harder. C_BN is 0.8 pF: with 1.8 pF
* the local loops at VOUT_AC kept 52 deg at ff_hot and no load. The pull-up
* MUP is apareg's: six to twelve times as much of it met the undershoot, but
* its source is VDD and C_BP holds its gate to VOUT, so psrr at 1 MHz fell to
* about -10 dB.

* pull-down side
xmbp    BN     OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn    BN     BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdn1   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn5   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn6   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn7   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn8   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn9   G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn10  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn11  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn12  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn13  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn14  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn15  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn16  G      BN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn    BN     VOUT_AC       sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pull-up side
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
xcbp    BP     VOUT_AC       sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------------------
* Pull-up referenced to VOUT and VSS
* ------------------------------------------------------------------------------
* MNU sits with its source on VOUT and its gate on VB, a copy of VBD (a diode
* MNR on VOUT) filtered through R_F and C_VB (60 kOhm, 5 pF, 300 ns). When VOUT
* falls faster than VB follows, MNU's Vgs grows and its current rises
* exponentially from about 1 uA, and the mirror MQD-MQO puts eight times that
* into G. The mirror's diode follows VDD, so the supply does not reach G
* through it. Its currents end in VOUT (I_R and MNU's) or replace part of
* MCUR's (the mirror's), so it adds almost nothing to the quiescent current.
* MNR and MNU have their sources and bodies on VOUT_AC, so that the probe at
* VOUT_AC breaks this loop with the boost's, in an isolated p-well on VOUT.
* I_R (MBR on OG, about 5 uA) copies MCUR, so the pull-up comes up with MCUR
* in a wake-up; while the floor holds MCUR low early in the wake-up, C_VB
* charges late (doc/failures.rst, section 32). MNU to MNR
* is 5 to 24: with more of MNU's small-signal gain the fast loop, read with
* this one closed, fell through 0 dB under three times the slow crossover.
xmbr    VBD    OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=17 l=2 nf=1
+       ad=4.93 as=4.93 pd=34.58 ps=34.58
xmnr1   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr2   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr3   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr4   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr5   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr6   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr7   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr8   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr9   VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr10  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr11  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr12  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr13  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr14  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr15  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr16  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr17  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr18  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr19  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr20  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr21  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr22  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr23  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr24  VBD    VBD    VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf     VBD    VB     VSS    sky130_fd_pr__res_high_po w=1.41 l=260
* one MIM of 50 x 50 um here; the kit's generator stops at 30 um, so it is to
* be drawn as four of 25 x 25 um
xcvb    VB     VSS           sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmnu1   Q      VB     VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnu2   Q      VB     VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnu3   Q      VB     VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnu4   Q      VB     VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnu5   Q      VB     VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror into G, L = 0.5 um to keep Q's pole above 100 MHz
xmqd    Q      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo1   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo2   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo3   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo4   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo5   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo6   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo7   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqo8   G      Q      VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down: VBD to VSS, so that MNU and the mirror are off while OG is at
* VDD. Left floating, VB kept MNU near its threshold and drew 1.9 uA at ff_hot.
* A wake-up from power-down starts with VBD and VB near 0 V, and until I_R has
* charged C_VB the drain junction of MNR in VOUT's p-well holds VOUT a diode
* drop above VBD. One ss_cold mismatch sample in ten then overshoots to 2.04 V
* at 0 mA; pulling VB or VBD to VOUT or VB to VSS instead did worse on the
* restart after a 100 ns EN-low pulse (doc/failures.rst, section 32).
xmvb    VBD    EN_B   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* OG floor
* ------------------------------------------------------------------------------
* As in apareg_core: MSN copies MCUR, cascoded by MSC from the divider tap CAS,
* MYS is one unit of MCS at VREF_SS, and above the ratio the excess sinks from
* LIM (MXC) and pushes into OG (MXP). MSN is 27.7 um, 1.14 MCUR units, because
* the pull-up below adds to G's pull-up in proportion to MCUR: the floor
* clamps on the whole pull-up against 10 units of MCS. At 1.32 units it was
* partly on in regulation (Y at 0.48 to 0.88 V), which cut the slow loop's DC
* gain (psrr -21 dB at 1 kHz and 30 mA); at 1.08 units it did not clamp at
* ff_hot with FB held 100 mV under VREF_SS (floor_loop, function).
xmsn    D      OG     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=27.7 l=2 nf=1
+       ad=8.033 as=8.033 pd=55.98 ps=55.98
xmsc    Y      CAS    D      D     sky130_fd_pr__pfet_g5v0d10v5 w=27.7 l=1 nf=1
+       ad=8.033 as=8.033 pd=55.98 ps=55.98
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
