* noise: one closed trim switch alone, drain and source near VSS
* The trim switch's size and junctions as drawn in spice/apareg_core.spice. A
* 10 uA drain current sets the operating point (about 1 mV of drain voltage);
* a step to 20 uA gives the on-resistance with the drain and source
* resistances included. The current source is noiseless, so the drain's
* density is the device's own.

vgate   gate    0     {vdd}
idrain  0       drain dc 10u ac 1
xsw     drain   gate  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+       ad=5.8 as=5.8 pd=41.2 ps=41.2

.control
set num_threads=1
op
echo "switch_drain_low_v = $&v(drain)"
echo "switch_vgs_v = $&@m.xsw.msky130_fd_pr__nfet_g5v0d10v5[vgs]"
alter idrain dc = 20u
op
echo "switch_drain_high_v = $&v(drain)"
alter idrain dc = 10u

* after each noise run the integral is the current plot, the spectrum the one before
set wr_singlescale
noise v(drain) idrain dec 20 10 10meg
setplot previous
wrdata switch_kit.txt onoise_spectrum

altermod m.xsw.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
showmod m.xsw.msky130_fd_pr__nfet_g5v0d10v5 : tnoimod
noise v(drain) idrain dec 20 10 10meg
setplot previous
wrdata switch_charge.txt onoise_spectrum
.endc
.end
