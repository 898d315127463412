* ==============================================================================
* apareg_softstart.spice    soft-start RC on the reference
* ==============================================================================

.subckt apareg_softstart VDD VSS VREF VREF_SS EN_INT EN_B

* ------------------------------------------------------------------------------
* Reference switch
* ------------------------------------------------------------------------------
* Opens in power-down so the reference pin carries no current. Vgs is 1.95 V at
* 3.15 V, and its on-resistance is a few kOhm against the 300 kOhm below.
xsw     VREF   EN_INT  n1     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ramp resistor, 4 x 75 kOhm
* ------------------------------------------------------------------------------
* res_high_po w = 0.35 um: 995 ohm/um plus 961 ohm of heads (tt), so
* l = 74.4 um gives 75 kOhm. tau = 300 kOhm x 2 pF = 0.6 us, 0.7 us with the
* 10 kOhm source.
xr1     n1     n2     VSS   sky130_fd_pr__res_high_po w=0.35 l=74.4
xr2     n2     n3     VSS   sky130_fd_pr__res_high_po w=0.35 l=74.4
xr3     n3     n4     VSS   sky130_fd_pr__res_high_po w=0.35 l=74.4
xr4     n4     VREF_SS VSS  sky130_fd_pr__res_high_po w=0.35 l=74.4

* ------------------------------------------------------------------------------
* Ramp capacitor and its discharge switch
* ------------------------------------------------------------------------------
* 31.6 um square MIM at 2 fF/um2 is 2 pF. The switch discharges it within a
* 100 ns EN-low pulse (Ron about 2 kOhm, 4 ns).
xcss    VREF_SS VSS          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xdis    VREF_SS EN_B  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends apareg_softstart
