* The cells of bench model
* test core for model_bench.core_sizes with the pull-up referenced to VOUT: the
* core of model_core.spice with C_G behind a resistor of fixed width (node gc),
* three MNU units on vb, MNR as four units on vbd, R_F and C_VB, a diode mqd
* of two fingers and six MQO units, the nets in lower case as Magic writes them
.subckt test_core VDD VSS VOUT G FB CS_IN OG VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_PUSH
X0 VDD G VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 VOUT G VDD VOUT sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X2 VDD G VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad=5.8 as=5.8 pd=41.2 ps=41.2
X3 G CS_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=2
X4 VSS CS_IN G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=2
X5 G CS_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=2
X6 G OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.047 pd=49.18 as=7.047 ps=49.18 w=24.3 l=2
X7 G OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.047 pd=49.18 as=7.047 ps=49.18 w=24.3 l=2 m=2
X8 G EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.047 pd=49.18 as=7.047 ps=49.18 w=24.3 l=2
* gate boost
X10 bn OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X11 bn bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 VSS bn bn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X13 G bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X14 G bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X15 G bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X16 G bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X17 VSS bn G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X18 G bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X19 bm OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X20 bm bm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X21 bp bm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X22 bp bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 nf=2
X23 G bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X24 VDD bp G VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
* floor and divider
X25 d OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.047 pd=49.18 as=7.047 ps=49.18 w=24.3 l=2
X26 y VREF_SS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=2
X27 y y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X28 LIM y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X29 gc VSS sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X40 G gc VSS sky130_fd_pr__res_high_po_1p41 l=10
X30 FB VOUT sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X31 VOUT FB VSS sky130_fd_pr__res_high_po_1p41 l=11.2
C0 G VOUT 0.1p
* pull-up
X41 vbd OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3.277 pd=23.18 as=3.277 ps=23.18 w=11.3 l=2
X42 vbd vbd VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1 m=2
X43 VOUT_AC vbd vbd VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X44 vbd vbd VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X45 vbd vb VSS sky130_fd_pr__res_high_po w=1.41 l=260
X46 vb VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X47 q vb VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X48 VOUT_AC vb q VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X49 q vb VOUT_AC VOUT_AC sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X50 q q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=17.16 as=2.32 ps=17.16 w=8 l=0.5 nf=2
X51 G q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 m=4
X52 VDD q G VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X53 G q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X54 vbd EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends test_core

* a block with other ports, whose devices must not count
.subckt test_amp VDD VSS INP INN OUT
X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X1 OUT INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
.ends test_amp
