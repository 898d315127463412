* loops: Tian probes at VOUT_AC (gate boost), CS_IN (fast) and OG (slow)
* Each probe is a series voltage source with its + side on the driven net and a
* current source into that net. The loops are read in turn so that no return
* ratio has right-half-plane poles: the boost with the fast and slow loops
* opened for AC (DC kept), the fast loop with the slow loop open and the boost
* closed, the slow loop with both others closed. Last the whole loop is read at
* the divider tap: the op-amp's input sits on CS_IN, so the CS_IN probe with
* both openings shorted breaks the fast and slow loops together, with the boost
* closed. benches/loopgain.py turns the eight runs into return ratios and
* margins.

.include benches/regulator.inc
.param iload = 0
.param code = 8
.param cload = 10p

xdut    vdd_pin 0 vout vref en trim0 trim1 trim2 trim3 fb cs_in og_amp og_cs vout_ac cs_in  regulator_open
.include benches/harness_open.inc

* probes
vpb     vout_ac vout   dc 0 ac 0
ipb     0      vout_ac dc 0 ac 0
vpf     cs_in  fb_mid dc 0 ac 0
ipf     0      cs_in  dc 0 ac 0
vps     og_cs  og_mid dc 0 ac 0
ips     0      og_cs  dc 0 ac 0

* openings for AC: 1 MH and 1 F put each break far below 1 kHz
lfast   fb_mid fb     1e6
cfast   cs_in  0      1
lslow   og_mid og_amp 1e6
cslow   og_cs  vdd_pin 1

* Without these the operating point failed at ss, -40 C, low passives, 10 mA
* on the extracted core and ngspice went on from a state with FB and CS_IN
* 1.1 V apart.
.nodeset v(vout)=1.8 v(fb)=1.2 v(fb_mid)=1.2 v(cs_in)=1.2

.control
set num_threads=1
op
* no AC runs from an operating point that does not regulate, so the post
* finds no data and fails
let op_fb_error = abs(v(fb) - v(xdut.xtop.vref_ss))
if op_fb_error gt 0.02
  echo "loops: operating point does not regulate, FB off VREF_SS by $&op_fb_error V"
  quit
end
let op_vout = v(vout)
let op_og = v(vdd_pin) - v(og_cs)
let op_g = v(xdut.xtop.g)
echo "op_vout_v = $&op_vout"
echo "op_og_below_vdd_v = $&op_og"
echo "op_g_v = $&op_g"

* gate boost with the fast and slow loops open
alter vpb acmag=1
ac dec 40 1k 1g
wrdata boost_v.txt v(vout) v(vout_ac) i(vpb)
alter vpb acmag=0
alter ipb acmag=1
ac dec 40 1k 1g
wrdata boost_i.txt v(vout) v(vout_ac) i(vpb)
alter ipb acmag=0

* fast loop with the slow loop open
alter lfast 1e-15
alter cfast 1e-21
alter vpf acmag=1
ac dec 40 1k 1g
wrdata fast_v.txt v(fb) v(cs_in) i(vpf)
alter vpf acmag=0
alter ipf acmag=1
ac dec 40 1k 1g
wrdata fast_i.txt v(fb) v(cs_in) i(vpf)
alter ipf acmag=0

* slow loop with both others closed
alter lslow 1e-15
alter cslow 1e-21
alter vps acmag=1
ac dec 40 1k 1g
wrdata slow_v.txt v(og_amp) v(og_cs) i(vps)
alter vps acmag=0
alter ips acmag=1
ac dec 40 1k 1g
wrdata slow_i.txt v(og_amp) v(og_cs) i(vps)
alter ips acmag=0

* whole loop at the divider tap, fast and slow loops broken together
alter vpf acmag=1
ac dec 40 1k 1g
wrdata whole_v.txt v(fb) v(cs_in) i(vpf)
alter vpf acmag=0
alter ipf acmag=1
ac dec 40 1k 1g
wrdata whole_i.txt v(fb) v(cs_in) i(vpf)
.endc
.end
