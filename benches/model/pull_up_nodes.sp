* model pull-up nodes: nodal matrix of the regulator with the pull-up's nodes
* Appended by benches/model_bench.py to the circuit of small_signal.sp, whose
* openings and injections it keeps. Currents are injected at G, VOUT, FB, BN,
* BP, VBD, VB and Q in turn, and CS_IN, OG and VOUT_AC are driven, as in
* small_signal.sp but with the eight nodes recorded.

ivbd    0 xdut.xtop.xcore.vbd dc 0 ac 0
ivb     0 xdut.xtop.xcore.vb  dc 0 ac 0
iq      0 xdut.xtop.xcore.q   dc 0 ac 0

.control
set num_threads=1
op
let op_fb_error = abs(v(fb) - v(xdut.xtop.vref_ss))
if op_fb_error gt 0.02
  echo "model: operating point does not regulate, FB off VREF_SS by $&op_fb_error V"
  quit 1
end
let op_vbd = v(xdut.xtop.xcore.vbd)
let op_vb = v(xdut.xtop.xcore.vb)
let op_q = v(xdut.xtop.xcore.q)
echo "op_vbd = $&op_vbd"
echo "op_vb = $&op_vb"
echo "op_q = $&op_q"

* unit currents into the eight nodes
alter ig acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_g.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ig acmag=0
alter io acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_vout.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter io acmag=0
alter ifb acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_fb.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ifb acmag=0
alter ibn acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_bn.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ibn acmag=0
alter ibp acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_bp.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ibp acmag=0
alter ivbd acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_vbd.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ivbd acmag=0
alter ivb acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_vb.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter ivb acmag=0
alter iq acmag=1
ac dec 1 10k 1meg
wrdata pull_up_inject_q.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q)
alter iq acmag=0

* CS_IN, OG and VOUT_AC driven
alter vcs acmag=1
ac dec 1 10k 1meg
wrdata pull_up_drive_cs.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q) i(vcs)
alter vcs acmag=0
alter vog acmag=1
ac dec 1 10k 1meg
wrdata pull_up_drive_og.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q) i(vog)
alter vog acmag=0
alter vac acmag=1
ac dec 1 10k 1meg
wrdata pull_up_drive_boost.txt v(xdut.xtop.g) v(vout) v(fb) v(xdut.xtop.xcore.bn) v(xdut.xtop.xcore.bp) v(xdut.xtop.xcore.vbd) v(xdut.xtop.xcore.vb) v(xdut.xtop.xcore.q) i(vac)
alter vac acmag=0
.endc
.end
