* psrr: VOUT over VDD from 100 Hz to 1 GHz at one load, code 8
* The rows stop at 10 MHz. Above the fast loop's crossover G is a capacitive
* divider between VDD and VSS whatever OG does, and the curve to 1 GHz is
* written for the datasheet.

.include benches/regulator.inc
.param iload = 0
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 dc {vdd} ac 1
rsup    vdd_src vdd_pin 1
een     en_src  0 vdd_pin 0 1
iload   vout    0 dc {iload}

* ------------------------------------------------------------------------------
* Supply paths into G
* ------------------------------------------------------------------------------
* Device probes are renumbered in the extracted core, so one unit of MCUR and
* one of the boost's pull-up MUP are copied here with their gate, drain and
* source on the same voltages as in the regulator. Each copy only senses.
ecur_g  cur_g   0 xdut.xtop.og            0 1
ecur_d  cur_d   0 xdut.xtop.xreg.g        0 1
ecur_s  cur_s   0 vdd_pin            0 1
vcur    cur_d   cur_dm dc 0
xcur    cur_dm  cur_g  cur_s  cur_s  sky130_fd_pr__pfet_g5v0d10v5 w=24.3 l=2 nf=1
+       ad=7.05 as=7.05 pd=49.2 ps=49.2
eup_g   up_g    0 xdut.xtop.xreg.xcore.bp 0 1
vup     cur_d   up_dm  dc 0
xup     up_dm   up_g   cur_s  cur_s  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(vout)=1.8 v(xdut.xtop.fb)=1.2

.control
set num_threads=1
op
* no AC from an operating point that does not regulate
let op_error = abs(v(xdut.xtop.fb) - v(xdut.xtop.xreg.vref_ss))
if op_error gt 0.02
  echo "psrr: operating point does not regulate, FB off VREF_SS by $&op_error V"
  quit 1
end
let op_vout = v(vout)
echo "op_vout_v = $&op_vout"

ac dec 20 100 1g

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------
let ratio_db = db(v(vout) / v(vdd_pin))
let mcur = mag(5 * i(vcur) / v(vdd_pin)) * 1e6
let mup = mag(4 * i(vup) / v(vdd_pin)) * 1e6

* Every result starts at 1e9, so a measure that fails is caught below.
let psrr_1k = 1e9
let psrr_1meg = 1e9
let psrr_10meg = 1e9
let mcur_1meg = 1e9
let mcur_10meg = 1e9
let mup_1meg = 1e9
let mup_10meg = 1e9
meas ac psrr_1k    find ratio_db at=1k
meas ac psrr_1meg  find ratio_db at=1meg
meas ac psrr_10meg find ratio_db at=10meg
meas ac mcur_1meg  find mcur at=1meg
meas ac mcur_10meg find mcur at=10meg
meas ac mup_1meg   find mup at=1meg
meas ac mup_10meg  find mup at=10meg

* worst of the rows' band, from the vector itself: a max measure keeps about
* seven digits and returns 0 over an empty window; an empty band gives -1e9
let band = (real(frequency) ge 100) * (real(frequency) le 10meg)
let psrr_worst = vecmax(ratio_db * band - 1e9 * (1 - band))
let worst_hz = vecmax(real(frequency) * band * (ratio_db ge psrr_worst))

foreach name psrr_1k psrr_1meg psrr_10meg psrr_worst mcur_1meg mcur_10meg mup_1meg mup_10meg
  let value = $name
  if abs(value) > 1e8
    echo "psrr: measure $name failed"
    quit 1
  end
end

echo "psrr_1k_db = $&psrr_1k"
echo "psrr_1meg_db = $&psrr_1meg"
echo "psrr_10meg_db = $&psrr_10meg"
echo "psrr_worst_db = $&psrr_worst"
echo "psrr_worst_hz = $&worst_hz"
echo "mcur_1meg_ua_per_v = $&mcur_1meg"
echo "mcur_10meg_ua_per_v = $&mcur_10meg"
echo "mup_1meg_ua_per_v = $&mup_1meg"
echo "mup_10meg_ua_per_v = $&mup_10meg"

set wr_singlescale
wrdata psrr_curve.txt ratio_db
.endc
.end
