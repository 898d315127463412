* ==============================================================================
* apareg_opamp.spice        slow-loop Miller op-amp
* ==============================================================================

.subckt apareg_opamp VDD VSS INP INN OUT LIM VBP VBN EN_INT EN_B

* ---- tail ----
xtail1  TAIL  VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit, 1 uA
xtail2  TAIL  VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ vdsat 0.21 V (tt sweep, L = 2 um)

* ---- input pair, bodies on the tail ----
xinp    LIM   INP    SP    TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ gm/ID about 11 at 1 uA, 0.125 uA/um (tt, L = 4 um)
xinn    MIR   INN    SN    TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 32 um2, 50 fF on FB, sigma 2 mV

* 250 kOhm a side brings Gm/ID down to about 2.5 /V
xrsp1   TAIL  SP1    VSS   sky130_fd_pr__res_high_po    w=0.69 l=264
xrsp2   SP1   SP     VSS   sky130_fd_pr__res_high_po    w=0.69 l=264
xrsn1   TAIL  SN1    VSS   sky130_fd_pr__res_high_po    w=0.69 l=264
xrsn2   SN1   SN     VSS   sky130_fd_pr__res_high_po    w=0.69 l=264

* ---- mirror load ----
xmird   MIR   MIR    NM    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ gm/ID 12, Vgs 0.92 V at 1 uA
xmiro   LIM   MIR    NL    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ (tt sweep, L = 4 um)

* 100 kOhm a side trims the mirror's share of offset. More, with larger mirror
* devices, puts the mirror pole near 1 MHz, where the slow loop resonates with
* the gate node of MP.
xrnm1   NM    NM1    VSS   sky130_fd_pr__res_high_po    w=0.69 l=105
xrnm2   NM1   VSS    VSS   sky130_fd_pr__res_high_po    w=0.69 l=105
xrnl1   NL    NL1    VSS   sky130_fd_pr__res_high_po    w=0.69 l=105
xrnl2   NL1   VSS    VSS   sky130_fd_pr__res_high_po    w=0.69 l=105

* ---- second stage ----
xcs     OUT   LIM    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ Vgs 1.07 V, gm/ID 6.5 at 4 uA (tt sweep, L = 8 um)
xload1  OUT   VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 4 units, 4 uA
xload2  OUT   VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xload3  OUT   VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xload4  OUT   VBP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- compensation ----
* Cc is 1.6 pF rather than 2 pF so that 2 uA still slews 1 V/us at high
* capacitance. Rz is about 1/gm of xcs and removes the right-half-plane zero.
xrz     LIM   CZ     VSS   sky130_fd_pr__res_high_po    w=0.69 l=84                                                 $ 40 kOhm
xcc     CZ    OUT    sky130_fd_pr__cap_mim_m3_1         w=28.1 l=28.1                                               $ 1.6 pF

* ---- power-down ----
* The tail is grounded as well, because a floating tail keeps discharging
* through the pair and the gate capacitance for milliseconds.
xpdo    OUT   EN_INT VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdl    LIM   EN_B   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdt    TAIL  EN_B   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends apareg_opamp
