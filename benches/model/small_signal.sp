* model small signal: node admittances of the regulator at its operating point
* The three loops are opened for AC as in benches/loops.sp (1 MH in the loop,
* 1 F to a rail), and each 1 F sits on a source, so that CS_IN, OG and VOUT_AC
* can also be driven. Currents are injected at G, VOUT, FB and the boost's
* nodes BN and BP in turn; the five runs give the nodal matrix that
* benches/model_bench.py inverts.

.include benches/regulator.inc
.param code = 8
.param cload = 10p

xdut    vdd_pin 0 vout vref en trim0 trim1 trim2 trim3 fb cs_in og_amp og_cs vout_ac fb  regulator_open
.include benches/harness_open.inc

* openings, each far side on a drive source
lfast   fb      cs_in   1e6
cfast   cs_in   cs_drv  1
vcs     cs_drv  0       dc 0 ac 0
lslow   og_amp  og_cs   1e6
cslow   og_cs   og_drv  1
vog     og_drv  vdd_pin dc 0 ac 0
lboost  vout    vout_ac 1e6
cboost  vout_ac ac_drv  1
vac     ac_drv  0       dc 0 ac 0

* injections
ig      0 xdut.xtop.g         dc 0 ac 0
io      0 vout           dc 0 ac 0
ifb     0 fb             dc 0 ac 0
ibn     0 xdut.xtop.xcore.bn  dc 0 ac 0
ibp     0 xdut.xtop.xcore.bp  dc 0 ac 0

.nodeset v(vout)=1.8 v(fb)=1.2 v(cs_in)=1.2

* the rated load (benches/regulator.inc) as a vector for the control block
.csparam op_ifull = {ifull}

.control
set num_threads=1
op
let op_fb_error = abs(v(fb) - v(xdut.xtop.vref_ss))
if op_fb_error gt 0.02
  echo "model: operating point does not regulate, FB off VREF_SS by $&op_fb_error V"
  quit 1
end
let op_vout = v(vout)
let op_g = v(xdut.xtop.g)
let op_fb = v(fb)
let op_og = v(og_cs)
let op_vdd = v(vdd_pin)
let op_vref_ss = v(xdut.xtop.vref_ss)
let op_isup = -i(vsup)
echo "op_vout = $&op_vout"
echo "op_g = $&op_g"
echo "op_fb = $&op_fb"
echo "op_og = $&op_og"
echo "op_vdd = $&op_vdd"
echo "op_vref_ss = $&op_vref_ss"
echo "op_isup = $&op_isup"

* nodal matrix: unit currents into G, VOUT, FB, BN and BP
alter ig acmag=1
ac dec 10 1k 1g
wrdata inject_g.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp)
alter ig acmag=0
alter io acmag=1
ac dec 10 1k 1g
wrdata inject_vout.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp)
alter io acmag=0
alter ifb acmag=1
ac dec 10 1k 1g
wrdata inject_fb.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp)
alter ifb acmag=0
alter ibn acmag=1
ac dec 10 1k 1g
wrdata inject_bn.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp)
alter ibn acmag=0
alter ibp acmag=1
ac dec 10 1k 1g
wrdata inject_bp.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp)
alter ibp acmag=0

* transconductances into G: CS_IN (MCS), OG (MCUR) and VOUT_AC (gate boost)
alter vcs acmag=1
ac dec 10 1k 1g
wrdata drive_cs.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp) i(vcs)
alter vcs acmag=0
alter vog acmag=1
ac dec 10 1k 1g
wrdata drive_og.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp) i(vog)
alter vog acmag=0
alter vac acmag=1
ac dec 10 1k 1g
wrdata drive_boost.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(og_amp) i(vac)
alter vac acmag=0

* output at the rated load, and the op-amp's tail current for its slew rate
alter iload dc=$&op_ifull
op
let op_vout_full = v(vout)
let tail = @m.xdut.xtop.xamp.xtail1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xtop.xamp.xtail2.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "op_ifull = $&op_ifull"
echo "op_vout_full = $&op_vout_full"
echo "opamp_tail_a = $&tail"
.endc
.end
