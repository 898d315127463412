* floor_loop: Tian probe at OG with the floor clamping
* A 100 mV source from FB to CS_IN makes the fast loop hold FB under VREF_SS,
* so the op-amp runs into its rail and the floor limits MCUR at 1.25 times
* the replica, as in the last part of a wake-up. The OG break then cuts both
* of the floor's paths (the push into OG and the sink on LIM) and the slow
* loop. benches/loopgain.py --floor reads the two runs.

.include benches/regulator.inc
.param iload = 0
.param code = 8
.param cload = 10p

xdut    vdd_pin 0 vout vref en trim0 trim1 trim2 trim3 fb cs_in og_amp og_cs vout fb  regulator_open
.include benches/harness_open.inc

* clamp forced through the fast loop
vofs    cs_in  fb     dc 0.1

* probe
vps     og_cs  og_amp dc 0 ac 0
ips     0      og_cs  dc 0 ac 0

* operating point started near the clamped state (see loops.sp)
.nodeset v(vout)=1.72 v(fb)=1.15 v(cs_in)=1.25

.control
set num_threads=1
op
* the floor must be clamping: FB held under VREF_SS by the offset
if v(xdut.xtop.vref_ss) - v(fb) lt 0.02
  echo "floor_loop: the floor is not clamping"
  quit
end
let fb_under_ref = (v(xdut.xtop.vref_ss) - v(fb)) * 1000
let og_below_vdd = v(vdd_pin) - v(og_cs)
let op_vout = v(vout)
let op_lim = v(xdut.xtop.lim)
echo "op_vout_v = $&op_vout"
echo "op_fb_under_vref_mv = $&fb_under_ref"
echo "op_og_below_vdd_v = $&og_below_vdd"
echo "op_lim_v = $&op_lim"

alter vps acmag=1
ac dec 40 1k 1g
wrdata floor_v.txt v(og_amp) v(og_cs) i(vps)
alter vps acmag=0
alter ips acmag=1
ac dec 40 1k 1g
wrdata floor_i.txt v(og_amp) v(og_cs) i(vps)
.endc
.end
